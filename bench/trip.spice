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
.save v(x) v(req_out) v(data_out) v(vrx) v(vdd) v(wbias) v(ref0) i(vref) i(vline)

.control
set num_threads=1
dc vsweep 0 2.5 1m
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(x) v(req_out) v(data_out) v(vrx)

* trip points
* A sweep that stops short can still hold both trips, so the trip currents are printed
* only when every one of the 2501 points has converged, and a short sweep fails the rows.
let half = v(vrx)[0]/2
meas dc ulow when v(req_out)=half fall=1
meas dc uhigh when v(data_out)=half rise=1
let low_pct = 100*ulow
let high_pct = 100*uhigh
let points = length(v(x))
if points = 2501
  echo "low_pct = $&low_pct"
  echo "high_pct = $&high_pct"
else
  echo "dc sweep stopped after $&points points"
end

* bias chain at idle
meas dc ref_a find i(vref) at=1
meas dc line_a find i(vline) at=1
meas dc ref_v find v(ref0) at=1
meas dc wbias_v find v(wbias) at=1
let ref_ua = 1e6*ref_a
let line_ua = 1e6*line_a
let line_headroom_v = v(vdd)[0] - wbias_v
echo "ref_ua = $&ref_ua"
echo "line_ua = $&line_ua"
echo "line_headroom_v = $&line_headroom_v"
.endc
.end
