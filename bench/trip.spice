trip currents of one decoder with the whole bias chain

.param inom={fast ? 40u : 12u}

.include $ROOT/spice/tl_dec.spice

vvrx vrx 0 {vrx}
vvdd vdd 0 {vdd}

* bias line stand-in until tl_bias and the route model are in
ibias 0 wtx {0.5*inom}
rline wtx wbias {5*229*rroute}
cline wbias 0 {5*160f*croute}

xrxb wbias ref ref1 ref2 ref3 vrx 0 tl_rxbias

* idle legs see a diode-like load near the reference level
vref1 ref1 0 0.6
vref2 ref2 0 0.6
vref3 ref3 0 0.6

xdec w ref req_out data_out vrx 0 tl_dec

* wire current in units of the nominal i, set by vsweep
vsweep x 0 dc 0
bw 0 w i={inom}*v(x)

.option method=gear reltol=1e-4
.save v(req_out) v(data_out) v(vrx)

.control
set num_threads=1
dc vsweep 0 2.5 2m
let half = v(vrx)[0]/2
meas dc ulow when v(req_out)=half fall=1
meas dc uhigh when v(data_out)=half rise=1
let low_pct = 100*ulow
let high_pct = 100*uhigh
echo "low_pct = $&low_pct"
echo "high_pct = $&high_pct"
.endc
.end
