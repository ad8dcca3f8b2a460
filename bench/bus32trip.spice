trip currents of the 32-bit receiver's first and last decoder with the whole bias chain from iref

.param inom={fast ? 40u : 12u}

.include $ROOT/spice/tl_dec.spice
.include $ROOT/spice/tl_rx32.spice
.include $ROOT/bench/route.spice

vdd vdd 0 {vdd}
vrx vrx 0 {vrx}
vss vss 0 0
iref vdd iref 10u

* range pins
vfast fastsrc 0 {vdd*fast}
vslow slowsrc 0 {vdd*(1-fast)}
xbf range_fast fastsrc vdd vss sg13g2_buf_2
xbs range_slow slowsrc vdd vss sg13g2_buf_2

* bias chain
* vline is a 0 V ammeter for line_ua, not a source in the chain.
xbias iref range_fast range_slow vbp wbias vdd vss tl_bias
xline wbias wline vss tl_route len=5
vline wline wrx 0

* receiver
* Bit 0 sits in slice 0, fed from the 0.5I source of the first fan-out array, and bit 31 in
* slice 7, one of the three slices on the 1.5I source of the second. Both wires follow vsweep,
* and the other thirty sit at I.
xrx w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 wrx
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 dq16 dq17 dq18 dq19 dq20 dq21 dq22 dq23 dq24 dq25 dq26 dq27 dq28 dq29 dq30 dq31
+ done vss wack vrx vss vrx vss tl_rx32

* idle wires
iw1 vss w1 {inom}
iw2 vss w2 {inom}
iw3 vss w3 {inom}
iw4 vss w4 {inom}
iw5 vss w5 {inom}
iw6 vss w6 {inom}
iw7 vss w7 {inom}
iw8 vss w8 {inom}
iw9 vss w9 {inom}
iw10 vss w10 {inom}
iw11 vss w11 {inom}
iw12 vss w12 {inom}
iw13 vss w13 {inom}
iw14 vss w14 {inom}
iw15 vss w15 {inom}
iw16 vss w16 {inom}
iw17 vss w17 {inom}
iw18 vss w18 {inom}
iw19 vss w19 {inom}
iw20 vss w20 {inom}
iw21 vss w21 {inom}
iw22 vss w22 {inom}
iw23 vss w23 {inom}
iw24 vss w24 {inom}
iw25 vss w25 {inom}
iw26 vss w26 {inom}
iw27 vss w27 {inom}
iw28 vss w28 {inom}
iw29 vss w29 {inom}
iw30 vss w30 {inom}

* wire current of bits 0 and 31 in units of I, set by vsweep
vsweep x 0 dc 0
bw0 vss w0 i={inom}*v(x)
bw31 vss w31 i={inom}*v(x)

.option method=gear reltol=1e-4
.save v(x) v(xrx.req_out0) v(dq0) v(xrx.req_out31) v(dq31) v(vrx) v(vdd) v(wrx) i(vline)

.control
set num_threads=1

* idle point, x = 1
* Each slice's share of the line is the drain current of its tl_rxbias diode over the line's.
alter vsweep dc = 1
op
let line_ua = 1e6*i(vline)
let slice0_pct = 100*(@n.xrx.xbias0.xd1.nsg13_lv_nmos[ids] + @n.xrx.xbias0.xd2.nsg13_lv_nmos[ids] + @n.xrx.xbias0.xd3.nsg13_lv_nmos[ids] + @n.xrx.xbias0.xd4.nsg13_lv_nmos[ids])/i(vline)
let slice1_pct = 100*(@n.xrx.xbias1.xd1.nsg13_lv_nmos[ids] + @n.xrx.xbias1.xd2.nsg13_lv_nmos[ids] + @n.xrx.xbias1.xd3.nsg13_lv_nmos[ids] + @n.xrx.xbias1.xd4.nsg13_lv_nmos[ids])/i(vline)
let slice2_pct = 100*(@n.xrx.xbias2.xd1.nsg13_lv_nmos[ids] + @n.xrx.xbias2.xd2.nsg13_lv_nmos[ids] + @n.xrx.xbias2.xd3.nsg13_lv_nmos[ids] + @n.xrx.xbias2.xd4.nsg13_lv_nmos[ids])/i(vline)
let slice3_pct = 100*(@n.xrx.xbias3.xd1.nsg13_lv_nmos[ids] + @n.xrx.xbias3.xd2.nsg13_lv_nmos[ids] + @n.xrx.xbias3.xd3.nsg13_lv_nmos[ids] + @n.xrx.xbias3.xd4.nsg13_lv_nmos[ids])/i(vline)
let slice4_pct = 100*(@n.xrx.xbias4.xd1.nsg13_lv_nmos[ids] + @n.xrx.xbias4.xd2.nsg13_lv_nmos[ids] + @n.xrx.xbias4.xd3.nsg13_lv_nmos[ids] + @n.xrx.xbias4.xd4.nsg13_lv_nmos[ids])/i(vline)
let slice5_pct = 100*(@n.xrx.xbias5.xd1.nsg13_lv_nmos[ids] + @n.xrx.xbias5.xd2.nsg13_lv_nmos[ids] + @n.xrx.xbias5.xd3.nsg13_lv_nmos[ids] + @n.xrx.xbias5.xd4.nsg13_lv_nmos[ids])/i(vline)
let slice6_pct = 100*(@n.xrx.xbias6.xd1.nsg13_lv_nmos[ids] + @n.xrx.xbias6.xd2.nsg13_lv_nmos[ids] + @n.xrx.xbias6.xd3.nsg13_lv_nmos[ids] + @n.xrx.xbias6.xd4.nsg13_lv_nmos[ids])/i(vline)
let slice7_pct = 100*(@n.xrx.xbias7.xd1.nsg13_lv_nmos[ids] + @n.xrx.xbias7.xd2.nsg13_lv_nmos[ids] + @n.xrx.xbias7.xd3.nsg13_lv_nmos[ids] + @n.xrx.xbias7.xd4.nsg13_lv_nmos[ids])/i(vline)
let line_headroom_v = v(vdd) - v(wrx)
print line_ua line_headroom_v slice0_pct slice1_pct slice2_pct slice3_pct slice4_pct slice5_pct slice6_pct slice7_pct

* trip points
* The coarse sweep finds each trip to 1 % of I, and a fine sweep of 41 points at 0.1 % of I
* around it gives the trip current. A trip current is printed only when every point of both its
* sweeps has converged, so a short sweep fails.
dc vsweep 0 2.5 10m
let half = v(vrx)[0]/2
let coarse_points = length(v(x))
set coarse_ok = 0
if coarse_points >= 251
  set coarse_ok = 1
else
  echo "coarse sweep stopped after $&coarse_points points"
end
meas dc coarse_low_0 when v(xrx.req_out0)=half fall=1
meas dc coarse_high_0 when v(dq0)=half rise=1
meas dc coarse_low_31 when v(xrx.req_out31)=half fall=1
meas dc coarse_high_31 when v(dq31)=half rise=1

* ngspice variables, because vectors stay behind in the coarse sweep's plot
let low_start_0 = floor(1000*coarse_low_0 - 20)/1000
let low_stop_0 = low_start_0 + 0.04
set low_start_0 = "$&low_start_0"
set low_stop_0 = "$&low_stop_0"
let high_start_0 = floor(1000*coarse_high_0 - 20)/1000
let high_stop_0 = high_start_0 + 0.04
set high_start_0 = "$&high_start_0"
set high_stop_0 = "$&high_stop_0"
let low_start_31 = floor(1000*coarse_low_31 - 20)/1000
let low_stop_31 = low_start_31 + 0.04
set low_start_31 = "$&low_start_31"
set low_stop_31 = "$&low_stop_31"
let high_start_31 = floor(1000*coarse_high_31 - 20)/1000
let high_stop_31 = high_start_31 + 0.04
set high_start_31 = "$&high_start_31"
set high_stop_31 = "$&high_stop_31"

dc vsweep $low_start_0 $low_stop_0 1m
let half = v(vrx)[0]/2
meas dc ulow_0 when v(xrx.req_out0)=half fall=1
let low_pct_0 = 100*ulow_0
let points = length(v(x))
if points >= 41 & $coarse_ok = 1
  echo "low_pct_0 = $&low_pct_0"
else
  echo "low sweep of bit 0 stopped after $&points points"
end

dc vsweep $high_start_0 $high_stop_0 1m
let half = v(vrx)[0]/2
meas dc uhigh_0 when v(dq0)=half rise=1
let high_pct_0 = 100*uhigh_0
let points = length(v(x))
if points >= 41 & $coarse_ok = 1
  echo "high_pct_0 = $&high_pct_0"
else
  echo "high sweep of bit 0 stopped after $&points points"
end

dc vsweep $low_start_31 $low_stop_31 1m
let half = v(vrx)[0]/2
meas dc ulow_31 when v(xrx.req_out31)=half fall=1
let low_pct_31 = 100*ulow_31
let points = length(v(x))
if points >= 41 & $coarse_ok = 1
  echo "low_pct_31 = $&low_pct_31"
else
  echo "low sweep of bit 31 stopped after $&points points"
end

dc vsweep $high_start_31 $high_stop_31 1m
let half = v(vrx)[0]/2
meas dc uhigh_31 when v(dq31)=half rise=1
let high_pct_31 = 100*uhigh_31
let points = length(v(x))
if points >= 41 & $coarse_ok = 1
  echo "high_pct_31 = $&high_pct_31"
else
  echo "high sweep of bit 31 stopped after $&points points"
end
.endc
.end
