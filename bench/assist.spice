assist bench: sink and source pulse of tl_assist at the encoder end of a 5 mm route

.include $ROOT/bench/route.spice

.param inom = {fast * 40u + (1 - fast) * 12u}
.csparam inom = {inom}
.param assist = 1

* supplies; the assist has its own so that its idle current shows
vvdd vdd 0 {vdd}
vvas vdd_assist 0 {vdd}
vvss vss 0 0
iiref vdd iref dc 10u

* range and assist pins
vfast fast_s 0 {fast * vdd}
vslow slow_s 0 {(1 - fast) * vdd}
vassist assist_s 0 {assist * vdd}
xbfast range_fast fast_s vdd vss sg13g2_buf_2
xbslow range_slow slow_s vdd vss sg13g2_buf_2
xbassist assist assist_s vdd vss sg13g2_buf_2

* symbols: one at 0.6 us, zero at 0.8 us, each back to idle after 100 ns
vdata data_s 0 pwl(0 0 0.5u 0 0.5001u {vdd} 0.75u {vdd} 0.7501u 0)
vreq req_s 0 pwl(0 0 0.6u 0 0.6001u {vdd} 0.7u {vdd} 0.7001u 0 0.8u 0 0.8001u {vdd} 0.9u {vdd} 0.9001u 0)
xbdata data_in data_s vdd vss sg13g2_buf_2
xbreq req_in req_s vdd vss sg13g2_buf_2

* transmit side
* vpulse is a 0 V ammeter in the assist's wire pin, positive while it sinks.
xbias iref range_fast range_slow vbp wbias vdd vss tl_bias
xenc vbp req_in data_in w vdd vss tl_enc
xassist vbp assist req_in data_in w_assist vdd_assist vss tl_assist
vpulse w w_assist 0

* route and load
xroute w far vss tl_route len=5
xload far far vss vss sg13_lv_nmos w=20u l=1u ad=6.8p as=6.8p pd=40.7u ps=40.7u
xbroute wbias wfar vss tl_route len=5
xbload wfar wfar vss vss sg13_lv_nmos w=20u l=1u ad=6.8p as=6.8p pd=40.7u ps=40.7u

.option method=gear reltol=1e-4
.save i(vpulse) i(vvas)
.tran 20p 0.95u 0 100p

.control
set num_threads=1
run
meas tran assist_idle avg i(vvas) from=0.4u to=0.5u
meas tran source_q integ i(vpulse) from=0.6u to=0.7u
meas tran sink_q integ i(vpulse) from=0.8u to=0.9u
let assist_idle_ua = -assist_idle * 1e6
let assist_source_fc = -source_q * 1e15
let assist_sink_fc = sink_q * 1e15
print assist_idle_ua assist_source_fc assist_sink_fc

* width: time spent past I, half the pulse's own level
* Each edge starts at zero, so a pulse that never passes I reads as zero width.
let source_on = 0
let source_off = 0
let sink_on = 0
let sink_off = 0
let half = inom
let source_half = -inom
meas tran source_on when i(vpulse)=$&source_half fall=1 from=0.6u to=0.7u
meas tran source_off when i(vpulse)=$&source_half rise=last from=0.6u to=0.7u
meas tran sink_on when i(vpulse)=$&half rise=1 from=0.8u to=0.9u
meas tran sink_off when i(vpulse)=$&half fall=last from=0.8u to=0.9u
let assist_source_width_ns = (source_off - source_on) * 1e9
let assist_sink_width_ns = (sink_off - sink_on) * 1e9
print assist_source_width_ns assist_sink_width_ns
.endc
.end
