rangeswitch bench: start from reset and a range change each way between words on one 5 mm bit with its bias chain, completion tree and acknowledge path

.include $ROOT/spice/tl_dec.spice
.include $ROOT/spice/tl_ctree.spice
.include $ROOT/bench/route.spice

* the run stops when island a flags the end; tstop only caps a hung bit
.param tstop = 3u
.param assist = 1

* supplies; drivers and loads have their own
vvdd vdd 0 {vdd}
vvrx vrx 0 {vrx}
vvss vss 0 0
vdrv vdrv 0 {vdd}
vdrx vdrx 0 {vrx}
vload vload 0 {vrx}
vltx vltx 0 {vdd}

iiref vdd iref dc 10u

* islands
* A 100 ps delay keeps d_cosim from cutting steps to 3 ps at every island edge, and with
* default reltol and a 100 ps step cap no step is rejected after the islands have advanced.
.model islands d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rangeswitch_islands.vvp"]
aislands [ack_d done_d dq_d] [finished_d ready_d slow_d fast_d req_d din_d rx_ack_d] islands

* bridges
.model to_digital_tx adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=10p fall_delay=10p)
.model to_digital_rx adc_bridge(in_low={0.45 * vrx} in_high={0.55 * vrx} rise_delay=10p fall_delay=10p)
.model to_vdd dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=40p t_fall=40p input_load=1f)
.model to_vrx dac_bridge(out_low=0 out_high={vrx} out_undef={vrx / 2} t_rise=40p t_fall=40p input_load=1f)
aack_in [ack] [ack_d] to_digital_tx
arx_in [done dq] [done_d dq_d] to_digital_rx
asend [req_d din_d slow_d fast_d] [req_a din_a slow_a fast_a] to_vdd
arx_ack [rx_ack_d] [rx_ack_a] to_vrx
aflags [finished_d ready_d] [finished ready] to_vrx

* kit drivers
xbreq reqin req_a vdrv vss sg13g2_buf_2
xbdata din din_a vdrv vss sg13g2_buf_2
xbslow range_slow slow_a vdrv vss sg13g2_buf_2
xbfast range_fast fast_a vdrv vss sg13g2_buf_2

* assist pin
vassist assist_s 0 {assist * vdd}
xbassist assist assist_s vdrv vss sg13g2_buf_2
xback rx_ack rx_ack_a vdrx vss sg13g2_buf_2

* transmit side
xbias iref range_fast range_slow vbp wbias_tx vdd vss tl_bias
xenc vbp reqin din w_tx vdd vss tl_enc
xassist vbp assist reqin din w_tx vdd vss tl_assist
xackrx wack ack vdd vss tl_ackrx

* routes
xrw w_tx w_rx vss tl_route len=5
xrb wbias_tx wbias vss tl_route len=5
xra wack_rx wack vss tl_route len=5

* receive side
* vwire and vref are 0 V ammeters for the wire current and the threshold leg.
xrxbias wbias ref0 ref1 ref2 ref3 vcn vcp vcla vclb hold vrx vss tl_rxbias
vwire w_rx w 0
vref ref ref0 0
xdec w ref vcn vcp vcla vclb hold rq dq vrx vss tl_dec
xtree rq rq rq rq rx_ack done ackc vrx vss tl_ctree
xdrive ackc wack_rx vrx vss vrx vss tl_ackdrv

* idle decoders on the other reference legs
* Each wire is fed by a copy of an idle encoder's 1x leg, so it follows the range as the
* thresholds do and these decoders stay idle through every ramp.
xspare1a wspare1 vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xspare1b wspare1 vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xspare2a wspare2 vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xspare2b wspare2 vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xspare3a wspare3 vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xspare3b wspare3 vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xspare1 wspare1 ref1 vcn vcp vcla vclb hold rqspare1 dqspare1 vrx vss tl_dec
xspare2 wspare2 ref2 vcn vcp vcla vclb hold rqspare2 dqspare2 vrx vss tl_dec
xspare3 wspare3 ref3 vcn vcp vcla vclb hold rqspare3 dqspare3 vrx vss tl_dec

* kit loads
xlack lack ack vltx vss sg13g2_inv_1
xlrq lrq rq vload vss sg13g2_inv_1
xldq ldq dq vload vss sg13g2_inv_1
xldone ldone done vload vss sg13g2_inv_1

.option method=gear
.save v(vdd) v(vrx) v(range_slow) v(range_fast) v(ready) v(reqin) v(din) v(rq) v(dq) v(done) v(finished) i(vwire) i(vref)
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
wrdata rangeswitch.txt v(vdd) v(vrx) v(range_slow) v(range_fast) v(ready) v(reqin) v(din) v(rq) v(dq) v(done) i(vwire) i(vref)
.endc
.end
