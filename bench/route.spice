.subckt tl_route a b vss len=5
* metal3 route as five pi sections
* Plain R and C are used because the PDK has no metal resistor model for ngspice.
.param rsec={229*len*rroute/5} csec={160f*len*croute/5}
c0 a vss {csec/2}
r1 a n1 {rsec} tc1=3.5e-3
c1 n1 vss {csec}
r2 n1 n2 {rsec} tc1=3.5e-3
c2 n2 vss {csec}
r3 n2 n3 {rsec} tc1=3.5e-3
c3 n3 vss {csec}
r4 n3 n4 {rsec} tc1=3.5e-3
c4 n4 vss {csec}
r5 n4 b {rsec} tc1=3.5e-3
c5 b vss {csec/2}
.ends
