bit bench: one 5 mm bit with its bias chain, completion tree and acknowledge path, each symbol pair at the shortest turnaround

.include $ROOT/spice/tl_dec.spice
.include $ROOT/spice/tl_ctree.spice
.include $ROOT/bench/route.spice

* the run stops when island a flags the end; tstop only caps a hung bit
.param tstop = {400n + (1 - fast) * 600n}
.param inom = {fast * 40u + (1 - fast) * 12u}

* supplies; drivers and loads have their own
vvdd vdd 0 {vdd}
vvrx vrx 0 {vrx}
vvss vss 0 0
vdrv vdrv 0 {vdd}
vdrx vdrx 0 {vrx}
vload vload 0 {vrx}
vltx vltx 0 {vdd}

* reference and range pins
iiref vdd iref dc 10u
vfast fast_s 0 {fast * vdd}
vslow slow_s 0 {(1 - fast) * vdd}
xbfast range_fast fast_s vdrv vss sg13g2_buf_2
xbslow range_slow slow_s vdrv vss sg13g2_buf_2

* islands
* A 100 ps delay keeps d_cosim from cutting steps to 3 ps at every island edge, and with
* default reltol and a 100 ps step cap no step is rejected after the islands have advanced.
.model islands d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/bit_islands.vvp"]
aislands [ack_d done_d dq_d]
+ [finished_d req_d din_d rx_ack_d count3_d count2_d count1_d count0_d wrong2_d wrong1_d wrong0_d] islands

* bridges
.model to_digital_tx adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=10p fall_delay=10p)
.model to_digital_rx adc_bridge(in_low={0.45 * vrx} in_high={0.55 * vrx} rise_delay=10p fall_delay=10p)
.model to_vdd dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=40p t_fall=40p input_load=1f)
.model to_vrx dac_bridge(out_low=0 out_high={vrx} out_undef={vrx / 2} t_rise=40p t_fall=40p input_load=1f)
aack_in [ack] [ack_d] to_digital_tx
arx_in [done dq] [done_d dq_d] to_digital_rx
asend [req_d din_d] [req_a din_a] to_vdd
arx_ack [rx_ack_d] [rx_ack_a] to_vrx
afinished [finished_d] [finished] to_vrx
acount [count3_d count2_d count1_d count0_d wrong2_d wrong1_d wrong0_d]
+ [count3 count2 count1 count0 wrong2 wrong1 wrong0] to_vrx

* kit drivers
xbreq reqin req_a vdrv vss sg13g2_buf_2
xbdata din din_a vdrv vss sg13g2_buf_2
xback rx_ack rx_ack_a vdrx vss sg13g2_buf_2

* transmit side
xbias iref range_fast range_slow vbp wbias_tx vdd vss tl_bias
xenc vbp reqin din w_tx vdd vss tl_enc
xackrx wack ack vdd vss tl_ackrx

* routes
xrw w_tx w vss tl_route len=5
xrb wbias_tx wbias vss tl_route len=5
xra wack_rx wack vss tl_route len=5

* receive side
xrxbias wbias ref0 ref1 ref2 ref3 vrx vss tl_rxbias
xdec w ref0 rq dq vrx vss tl_dec
xtree rq rq rq rq rx_ack done ackc vrx vss tl_ctree
xdrive ackc wack_rx vrx vss tl_ackdrv

* idle decoders on the other reference legs
* Each leg sees exactly the load it has in the link, and its wire is held at the idle
* current by a bench source, as iref is, so the decoder never switches.
ispare1 vdd wspare1 dc {inom}
ispare2 vdd wspare2 dc {inom}
ispare3 vdd wspare3 dc {inom}
xspare1 wspare1 ref1 rqspare1 dqspare1 vrx vss tl_dec
xspare2 wspare2 ref2 rqspare2 dqspare2 vrx vss tl_dec
xspare3 wspare3 ref3 rqspare3 dqspare3 vrx vss tl_dec

* kit loads
xlack lack ack vltx vss sg13g2_inv_1
xlrq lrq rq vload vss sg13g2_inv_1
xldq ldq dq vload vss sg13g2_inv_1
xldone ldone done vload vss sg13g2_inv_1

.option method=gear
.save v(vdd) v(vrx) v(reqin) v(din) v(rq) v(dq) v(rx_ack) v(finished)
+ v(count3) v(count2) v(count1) v(count0) v(wrong2) v(wrong1) v(wrong0)
.tran 20p {tstop} 0 100p

.control
set num_threads=1
stop when v(finished) > 0.5
run
let half_tx = v(vdd)[0] / 2
let half_rx = v(vrx)[0] / 2
let last = length(time) - 1

* symbols lost, extra or captured wrong, as counted by island b
let captures_high = 8 * (v(count3)[last] gt half_rx) + 4 * (v(count2)[last] gt half_rx)
let captures = captures_high + 2 * (v(count1)[last] gt half_rx) + (v(count0)[last] gt half_rx)
let wrong = 4 * (v(wrong2)[last] gt half_rx) + 2 * (v(wrong1)[last] gt half_rx) + (v(wrong0)[last] gt half_rx)
let errors = wrong + abs(captures - 6)
print captures
print errors

* bit order known answer: the count must read 3 at the third rx_ack
if captures ge 3
  meas tran ack_third when v(rx_ack)=$&half_rx rise=3
  meas tran third3 find v(count3) at=$&ack_third
  meas tran third2 find v(count2) at=$&ack_third
  meas tran third1 find v(count1) at=$&ack_third
  meas tran third0 find v(count0) at=$&ack_third
  let count_third = 8 * (third3 gt half_rx) + 4 * (third2 gt half_rx) + 2 * (third1 gt half_rx) + (third0 gt half_rx)
  print count_third
end

* Latencies are measured only when every symbol came through right, because the symbols are found by counting edges.
if errors eq 0

  * presentation: the data_in edge, or req_in less its 0.3 ns setup when data_in holds
  meas tran req1 when v(reqin)=$&half_tx rise=1
  meas tran req2 when v(reqin)=$&half_tx rise=2
  meas tran req4 when v(reqin)=$&half_tx rise=4
  meas tran data_rise1 when v(din)=$&half_tx rise=1
  meas tran data_fall1 when v(din)=$&half_tx fall=1
  meas tran data_rise2 when v(din)=$&half_tx rise=2
  let present1 = req1 - 0.3n
  let present2 = req2 - 0.3n
  let present3 = data_rise1
  let present4 = req4 - 0.3n
  let present5 = data_fall1
  let present6 = data_rise2

  * arrival: req_out, and data_out for a one
  meas tran req_out1 when v(rq)=$&half_rx rise=1 td=$&present1
  meas tran req_out2 when v(rq)=$&half_rx rise=1 td=$&present2
  meas tran req_out3 when v(rq)=$&half_rx rise=1 td=$&present3
  meas tran req_out4 when v(rq)=$&half_rx rise=1 td=$&present4
  meas tran req_out5 when v(rq)=$&half_rx rise=1 td=$&present5
  meas tran req_out6 when v(rq)=$&half_rx rise=1 td=$&present6
  meas tran data_out3 when v(dq)=$&half_rx rise=1 td=$&present3
  meas tran data_out4 when v(dq)=$&half_rx rise=1 td=$&present4
  meas tran data_out6 when v(dq)=$&half_rx rise=1 td=$&present6

  * latency per pair, previous symbol first
  let lat_first_ns = (req_out1 - present1) * 1e9
  let lat_00_ns = (req_out2 - present2) * 1e9
  let lat_01_ns = max(max(req_out3, data_out3) - present3, max(req_out6, data_out6) - present6) * 1e9
  let lat_11_ns = (max(req_out4, data_out4) - present4) * 1e9
  let lat_10_ns = (req_out5 - present5) * 1e9
  let latency_ns = max(max(lat_00_ns, lat_01_ns), max(lat_10_ns, lat_11_ns))
  print lat_first_ns
  print lat_00_ns
  print lat_01_ns
  print lat_10_ns
  print lat_11_ns
  print latency_ns
end
.endc
.end
