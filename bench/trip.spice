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

iw 0 w dc 0

.option method=gear reltol=1e-4
.save v(req_out) v(data_out)

.control
set num_threads=1
let istep = inom/1000
let istop = 2.5*inom
dc iw 0 $&istop $&istep
let half = vrx/2
meas dc ilow when v(req_out)=half fall=1
meas dc ihigh when v(data_out)=half rise=1
let low_pct = 100*ilow/inom
let high_pct = 100*ihigh/inom
echo "low_pct = $&low_pct"
echo "high_pct = $&high_pct"
.endc
.end
