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
xrxb wrx ref0 ref1 ref2 ref3 vcn vcp vcla vclb hold vrx vss tl_rxbias

* decoder under test
vref ref ref0 0
xdec w ref vcn vcp vcla vclb hold req_out data_out vrx vss tl_dec

* other three decoders, wires idle at I
iw1 vss w1 {inom}
iw2 vss w2 {inom}
iw3 vss w3 {inom}
xdec1 w1 ref1 vcn vcp vcla vclb hold req_out1 data_out1 vrx vss tl_dec
xdec2 w2 ref2 vcn vcp vcla vclb hold req_out2 data_out2 vrx vss tl_dec
xdec3 w3 ref3 vcn vcp vcla vclb hold req_out3 data_out3 vrx vss tl_dec

* wire current in units of I, set by vsweep
vsweep x 0 dc 0
bw vss w i={inom}*v(x)

* cascode probes
* A copy of each cascode sits at the real one's terminal voltages, fed from ideal sources, so
* the margins read the model's vdss whether tl_drest is drawn (its devices split into fingers)
* or not.
ena pna 0 xdec.xrest.a 0 1
enb pnb 0 xdec.xrest.b 0 1
enca pnca 0 xdec.ca 0 1
encb pncb 0 xdec.cb 0 1
enpa pnpa 0 xdec.pa 0 1
enpb pnpb 0 xdec.pb 0 1
xpcna pna vcn pnca vss sg13_lv_nmos w=5u l=0.5u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u
xpcnb pnb vcn pncb vss sg13_lv_nmos w=15u l=0.5u ng=4 ad=2.55p as=3.83p pd=16.36u ps=24.54u
xpcpa pna vcp pnpa vrx sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpcpb pnb vcp pnpb vrx sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.36u ps=20.04u

.option method=gear reltol=1e-4
.save v(x) v(req_out) v(data_out) v(vrx) v(vdd) v(wbias) v(ref0) v(vcp) v(xdec.xrest.a) v(xdec.xrest.b)
+ i(vref) i(vline)

.control
set num_threads=1

* idle point, x = 1
* Each cascode's margin is its vds less the model's own saturation voltage (psp vdss).
alter vsweep dc = 1
op
let casc_copy_a_mv = 1000*(abs(@n.xpcna.nsg13_lv_nmos[vds]) - abs(@n.xpcna.nsg13_lv_nmos[vdss]))
let casc_copy_b_mv = 1000*(abs(@n.xpcnb.nsg13_lv_nmos[vds]) - abs(@n.xpcnb.nsg13_lv_nmos[vdss]))
let casc_source_a_mv = 1000*(abs(@n.xpcpa.nsg13_lv_pmos[vds]) - abs(@n.xpcpa.nsg13_lv_pmos[vdss]))
let casc_source_b_mv = 1000*(abs(@n.xpcpb.nsg13_lv_pmos[vds]) - abs(@n.xpcpb.nsg13_lv_pmos[vdss]))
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
