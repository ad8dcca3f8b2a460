trip currents of one decoder with the whole bias chain from iref

.param inom={fast ? 40u : 12u}

.include $ROOT/spice/tl_dec.spice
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
* vline and vref are 0 V ammeters for line_ua and ref_ua, not sources in the chain.
xbias iref range_fast range_slow vbp wbias vdd vss tl_bias
xline wbias wline vss tl_route len=5
vline wline wrx 0
xrxb wrx ref0 ref1 ref2 ref3 vcn vcp vcla vclb vrx vss tl_rxbias

* decoder under test
vref ref ref0 0
xdec w ref vcn vcp vcla vclb req_out data_out vrx vss tl_dec

* other three decoders, wires idle at I
iw1 vss w1 {inom}
iw2 vss w2 {inom}
iw3 vss w3 {inom}
xdec1 w1 ref1 vcn vcp vcla vclb req_out1 data_out1 vrx vss tl_dec
xdec2 w2 ref2 vcn vcp vcla vclb req_out2 data_out2 vrx vss tl_dec
xdec3 w3 ref3 vcn vcp vcla vclb req_out3 data_out3 vrx vss tl_dec

* wire current in units of I, set by vsweep
vsweep x 0 dc 0
bw vss w i={inom}*v(x)

.option method=gear reltol=1e-4
.save v(x) v(req_out) v(data_out) v(vrx) v(vdd) v(wbias) v(ref0) v(vcp) v(xdec.xrest.a) v(xdec.xrest.b)
+ i(vref) i(vline)

.control
set num_threads=1

* idle point, x = 1
* Each cascode's margin is its vds less the model's own saturation voltage (psp vdss).
alter vsweep dc = 1
op
let casc_copy_a_mv = 1000*(abs(@n.xdec.xrest.xcna.nsg13_lv_nmos[vds]) - abs(@n.xdec.xrest.xcna.nsg13_lv_nmos[vdss]))
let casc_copy_b_mv = 1000*(abs(@n.xdec.xrest.xcnb.nsg13_lv_nmos[vds]) - abs(@n.xdec.xrest.xcnb.nsg13_lv_nmos[vdss]))
let casc_source_a_mv = 1000*(abs(@n.xdec.xrest.xcpa.nsg13_lv_pmos[vds]) - abs(@n.xdec.xrest.xcpa.nsg13_lv_pmos[vdss]))
let casc_source_b_mv = 1000*(abs(@n.xdec.xrest.xcpb.nsg13_lv_pmos[vds]) - abs(@n.xdec.xrest.xcpb.nsg13_lv_pmos[vdss]))
let casc_min_mv = casc_copy_a_mv
if casc_copy_b_mv < casc_min_mv
  let casc_min_mv = casc_copy_b_mv
end
if casc_source_a_mv < casc_min_mv
  let casc_min_mv = casc_source_a_mv
end
if casc_source_b_mv < casc_min_mv
  let casc_min_mv = casc_source_b_mv
end
let ref_ua = 1e6*i(vref)
let line_ua = 1e6*i(vline)
let line_headroom_v = v(vdd) - v(wbias)
let node_a_v = v(xdec.xrest.a)
let node_b_v = v(xdec.xrest.b)
let vcp_v = v(vcp)
print casc_copy_a_mv casc_copy_b_mv casc_source_a_mv casc_source_b_mv casc_min_mv
print ref_ua line_ua line_headroom_v node_a_v node_b_v vcp_v

* trip points
* A coarse sweep over every level finds both trips to 1 % of I, and a fine sweep of 41 points
* at 0.1 % of I around each gives the trip current. A sweep that stops short can still hold its
* trip, so a trip current is printed only when every point of its sweep has converged, and a
* short sweep fails the rows.
dc vsweep 0 2.5 10m
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(x) v(req_out) v(data_out) v(vrx)
let half = v(vrx)[0]/2
let coarse_points = length(v(x))
meas dc coarse_low when v(req_out)=half fall=1
meas dc coarse_high when v(data_out)=half rise=1
set coarse_ok = 0
if coarse_points >= 251
  set coarse_ok = 1
else
  echo "coarse sweep stopped after $&coarse_points points"
end

* ngspice variables, because vectors stay behind in the coarse sweep's plot
let low_start = floor(1000*coarse_low - 20)/1000
let low_stop = low_start + 0.04
let high_start = floor(1000*coarse_high - 20)/1000
let high_stop = high_start + 0.04
set low_start = "$&low_start"
set low_stop = "$&low_stop"
set high_start = "$&high_start"
set high_stop = "$&high_stop"

dc vsweep $low_start $low_stop 1m
let half = v(vrx)[0]/2
meas dc ulow when v(req_out)=half fall=1
meas dc node_a_trip_v find v(xdec.xrest.a) when v(req_out)=half fall=1
let low_pct = 100*ulow
let points = length(v(x))
if points >= 41 & $coarse_ok = 1
  echo "low_pct = $&low_pct"
else
  echo "low sweep stopped after $&points points"
end

dc vsweep $high_start $high_stop 1m
let half = v(vrx)[0]/2
meas dc uhigh when v(data_out)=half rise=1
let high_pct = 100*uhigh
let points = length(v(x))
if points >= 41 & $coarse_ok = 1
  echo "high_pct = $&high_pct"
else
  echo "high sweep stopped after $&points points"
end
.endc
.end
