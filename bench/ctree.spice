ctree bench: sixteen handshakes through the completion tree and the acknowledge path

.include $ROOT/spice/tl_ctree.spice

.include $ROOT/bench/route.spice

.param tstop = 100n

* supplies
vvdd vdd 0 {vdd}
vvrx vrx 0 {vrx}
vvss vss 0 0

* islands
.model islands d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/islands.vvp"]
aislands [ack_d done_d data3_r data2_r data1_r data0_r]
+ [finished_d req_d data3_d data2_d data1_d data0_d
+ rx_ack_d word3_d word2_d word1_d word0_d count4_d count3_d count2_d count1_d count0_d] islands

* bridges
.model to_digital adc_bridge(in_low=0.5 in_high=0.6 rise_delay=10p fall_delay=10p)
.model to_vdd dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p input_load=1f)
.model to_vrx dac_bridge(out_low=0 out_high={vrx} out_undef={vrx/2} t_rise=40p t_fall=40p input_load=1f)
aack_in [ack] [ack_d] to_digital
adone_in [done] [done_d] to_digital
adata_in [data3 data2 data1 data0] [data3_r data2_r data1_r data0_r] to_digital
asend [req_d data3_d data2_d data1_d data0_d] [req_a data3_a data2_a data1_a data0_a] to_vdd
arx_ack [rx_ack_d] [rx_ack_a] to_vrx
aword [word3_d word2_d word1_d word0_d count4_d count3_d count2_d count1_d count0_d]
+ [word3 word2 word1 word0 count4 count3 count2 count1 count0] to_vrx

* kit drivers; the data path stands in for the encoders and decoders
xreq reqin req_a vdd vss sg13g2_buf_2
xr0 r0 reqin vrx vss sg13g2_buf_2
xr1 r1 reqin vrx vss sg13g2_buf_2
xr2 r2 reqin vrx vss sg13g2_buf_2
xr3 r3 reqin vrx vss sg13g2_buf_2
xd3 data3 data3_a vdd vss sg13g2_buf_2
xd2 data2 data2_a vdd vss sg13g2_buf_2
xd1 data1 data1_a vdd vss sg13g2_buf_2
xd0 data0 data0_a vdd vss sg13g2_buf_2
xrx_ack rx_ack rx_ack_a vrx vss sg13g2_buf_2

* completion tree and acknowledge path
xtree r0 r1 r2 r3 rx_ack done ackc vrx vss tl_ctree
xdrv ackc wack_rx vrx vss vrx vss tl_ackdrv
xroute wack_rx wack vss tl_route len=5
xackrx wack ack vdd vss tl_ackrx
xload load_ack ack vdd vss sg13g2_buf_2

.option method=gear reltol=1e-4
.save v(vdd) v(vrx) v(reqin) v(r0) v(done) v(ack) v(ackc) v(rx_ack) v(word3) v(word2) v(word1) v(word0)
+ v(count4) v(count3) v(count2) v(count1) v(count0)
.tran 10p {tstop}

.control
set num_threads=1
run
let tstop = 99.9n
let half_vdd = v(vdd)[0] / 2
let half_vrx = v(vrx)[0] / 2

* cycle and handshake count
meas tran req_first when v(reqin)=$&half_vdd rise=1
meas tran req_last when v(reqin)=$&half_vdd rise=16
let cycle_ns = (req_last - req_first) / 15 * 1e9
print cycle_ns
meas tran c4 find v(count4) at=$&tstop
meas tran c3 find v(count3) at=$&tstop
meas tran c2 find v(count2) at=$&tstop
meas tran c1 find v(count1) at=$&tstop
meas tran c0 find v(count0) at=$&tstop
let handshakes = 16*(c4 gt half_vrx) + 8*(c3 gt half_vrx) + 4*(c2 gt half_vrx) + 2*(c1 gt half_vrx) + (c0 gt half_vrx)
print handshakes
meas tran ack_sixteenth when v(ack)=$&half_vdd fall=16
meas tran req_end find v(reqin) at=$&tstop

* bit order known answer: the sixth capture is word 0xd, count 6
meas tran t_sixth when v(rx_ack)=$&half_vrx rise=6
meas tran w3 find v(word3) at=$&t_sixth
meas tran w2 find v(word2) at=$&t_sixth
meas tran w1 find v(word1) at=$&t_sixth
meas tran w0 find v(word0) at=$&t_sixth
meas tran n4 find v(count4) at=$&t_sixth
meas tran n3 find v(count3) at=$&t_sixth
meas tran n2 find v(count2) at=$&t_sixth
meas tran n1 find v(count1) at=$&t_sixth
meas tran n0 find v(count0) at=$&t_sixth
let word_sixth = 8*(w3 gt half_vrx) + 4*(w2 gt half_vrx) + 2*(w1 gt half_vrx) + (w0 gt half_vrx)
let count_sixth = 16*(n4 gt half_vrx) + 8*(n3 gt half_vrx) + 4*(n2 gt half_vrx) + 2*(n1 gt half_vrx) + (n0 gt half_vrx)
print word_sixth
print count_sixth

set wr_singlescale
set wr_vecnames
wrdata ctree.txt v(vdd) v(vrx) v(reqin) v(r0) v(done) v(ack) v(rx_ack) v(word3) v(word2) v(word1) v(word0)
.endc
.end
