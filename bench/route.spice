.subckt tl_route a b vss len=5
* metal3 route as five pi sections
* Plain R and C are used because the PDK has no metal resistor model for ngspice.
* The capacitance to the planes and shields per millimetre is the figure of bench/buscap.py.
.param rsec={229*len*rroute/5} csec={262.7f*len*croute/5}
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

.subckt tl_route_pair a1 b1 a2 b2 vss len=5
* two neighbouring routes with a grounded shield between them
* The coupling across the shield per millimetre is the residual figure of bench/buscap.py.
.param rsec={229*len*rroute/5} csec={262.7f*len*croute/5} ccsec={2.28f*len*croute/5}

* first route
c10 a1 vss {csec/2}
r11 a1 n11 {rsec} tc1=3.5e-3
c11 n11 vss {csec}
r12 n11 n12 {rsec} tc1=3.5e-3
c12 n12 vss {csec}
r13 n12 n13 {rsec} tc1=3.5e-3
c13 n13 vss {csec}
r14 n13 n14 {rsec} tc1=3.5e-3
c14 n14 vss {csec}
r15 n14 b1 {rsec} tc1=3.5e-3
c15 b1 vss {csec/2}

* second route
c20 a2 vss {csec/2}
r21 a2 n21 {rsec} tc1=3.5e-3
c21 n21 vss {csec}
r22 n21 n22 {rsec} tc1=3.5e-3
c22 n22 vss {csec}
r23 n22 n23 {rsec} tc1=3.5e-3
c23 n23 vss {csec}
r24 n23 n24 {rsec} tc1=3.5e-3
c24 n24 vss {csec}
r25 n24 b2 {rsec} tc1=3.5e-3
c25 b2 vss {csec/2}

* coupling
cc0 a1 a2 {ccsec/2}
cc1 n11 n21 {ccsec}
cc2 n12 n22 {ccsec}
cc3 n13 n23 {ccsec}
cc4 n14 n24 {ccsec}
cc5 b1 b2 {ccsec/2}
.ends
