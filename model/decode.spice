decoder block run: a 5 mm bit and a 1 mm bit with their assists and bias chain, each symbol pair at the shortest turnaround

.include $ROOT/spice/tl_dec.spice
.include $ROOT/bench/route.spice

.param assist = 1

* the run stops when the island flags the end; tstop only caps a hung bit
.param tstop = {400n + (1 - fast) * 600n}
.param inom = {fast * 40u + (1 - fast) * 12u}

* supplies; drivers and loads have their own
vvdd vdd 0 {vdd}
vvrx vrx 0 {vrx}
vvss vss 0 0
vdrv vdrv 0 {vdd}
vload vload 0 {vrx}

* reference, range and assist pins
iiref vdd iref dc 10u
vfast fast_s 0 {fast * vdd}
vslow slow_s 0 {(1 - fast) * vdd}
vassist assist_s 0 {assist * vdd}
xbfast range_fast fast_s vdrv vss sg13g2_buf_2
xbslow range_slow slow_s vdrv vss sg13g2_buf_2
xbassist assist assist_s vdrv vss sg13g2_buf_2

* island a with the acknowledge emulated
.model islands d_cosim simulation="ivlng" delay=100p sim_args=["decode_islands.vvp"]
aislands [rq5_d dq5_d rq1_d dq1_d] [finished_d req5_d din5_d req1_d din1_d] islands

* bridges
.model to_digital_rx adc_bridge(in_low={0.45 * vrx} in_high={0.55 * vrx} rise_delay=10p fall_delay=10p)
.model to_vdd dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=40p t_fall=40p input_load=1f)
.model to_vrx dac_bridge(out_low=0 out_high={vrx} out_undef={vrx / 2} t_rise=40p t_fall=40p input_load=1f)
arx_in [rq5 dq5 rq1 dq1] [rq5_d dq5_d rq1_d dq1_d] to_digital_rx
asend [req5_d din5_d req1_d din1_d] [req5_a din5_a req1_a din1_a] to_vdd
afinished [finished_d] [finished] to_vrx

* kit drivers
xbreq5 reqin5 req5_a vdrv vss sg13g2_buf_2
xbdata5 din5 din5_a vdrv vss sg13g2_buf_2
xbreq1 reqin1 req1_a vdrv vss sg13g2_buf_2
xbdata1 din1 din1_a vdrv vss sg13g2_buf_2

* transmit side
xbias iref range_fast range_slow vbp wbias_tx vdd vss tl_bias
xenc5 vbp reqin5 din5 w5_tx vdd vss tl_enc
xenc1 vbp reqin1 din1 w1_tx vdd vss tl_enc

* assists, each through a 0 V ammeter that reads positive while it sinks
xassist5 vbp assist reqin5 din5 wa5 vdd vss tl_assist
xassist1 vbp assist reqin1 din1 wa1 vdd vss tl_assist
vpulse5 w5_tx wa5 0
vpulse1 w1_tx wa1 0

* routes
xrw5 w5_tx w5 vss tl_route len=5
xrw1 w1_tx w1 vss tl_route len=1
xrb wbias_tx wbias vss tl_route len=5

* receive side
xrxbias wbias ref0 ref1 ref2 ref3 vcn vcp vcla vclb hold vrx vss tl_rxbias
xdec5 w5 ref0 vcn vcp vcla vclb hold rq5 dq5 vrx vss tl_dec
xdec1 w1 ref1 vcn vcp vcla vclb hold rq1 dq1 vrx vss tl_dec

* idle decoders on the other reference legs, wires held at the idle current as in the bit bench
ispare2 vdd wspare2 dc {inom}
ispare3 vdd wspare3 dc {inom}
xspare2 wspare2 ref2 vcn vcp vcla vclb hold rqspare2 dqspare2 vrx vss tl_dec
xspare3 wspare3 ref3 vcn vcp vcla vclb hold rqspare3 dqspare3 vrx vss tl_dec

* next stages: the first C-element of the completion tree and kit loads
xpair rq5 rq1 pair vrx vss tl_c2
xlrq5 lrq5 rq5 vload vss sg13g2_inv_1
xldq5 ldq5 dq5 vload vss sg13g2_inv_1
xlrq1 lrq1 rq1 vload vss sg13g2_inv_1
xldq1 ldq1 dq1 vload vss sg13g2_inv_1

.option method=gear
.save v(vdd) v(vrx) v(reqin5) v(din5) v(rq5) v(dq5) v(reqin1) v(din1) v(rq1) v(dq1) v(finished) i(vpulse5) i(vpulse1)
.tran 20p {tstop} 0 100p

.control
set num_threads=1
* XSPICE cuts trtol from 7 to 1 for the whole circuit once an A device is present, which
* gave about twice the time points; the analog default moved the link latency by under 0.2 %
set xtrtol=7
stop when v(finished) > 0.5
run
set wr_singlescale
set wr_vecnames
wrdata decode.txt v(vdd) v(vrx) v(reqin5) v(din5) v(rq5) v(dq5) v(reqin1) v(din1) v(rq1) v(dq1) i(vpulse5) i(vpulse1)
.endc
.end
