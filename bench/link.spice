link bench: four bits with 1 mm and 5 mm routes, islands in d_cosim at the shortest turnaround

.include $ROOT/spice/tl_dec.spice
.include $ROOT/spice/tl_ctree.spice
.include $ROOT/spice/tl_tx.spice
.include $ROOT/spice/tl_rx.spice
.include $ROOT/bench/route.spice

* the run stops when island a flags the end; tstop only caps a hung link
.param tstop = {600n + (1 - fast) * 900n}
.param assist = 1

* supplies
* Each island's supply and ground reach the link through 2 ohm, 20 squares of Metal5 (a 200 um
* strap 10 um wide) at the 0.103 ohm per square of the kit's technology LEF, shunted by 1 nH. The
* shunt leaves 2 ohm at the acknowledge edges (150 ps) and hands the operating point the ideal
* rails, which ngspice could not find through the resistors at several corners. The DC drop it
* leaves out is under 3 mV. The acknowledge driver's last stage has its own pair. Drivers and loads
* have their own supplies on the ideal ground, so that idd holds the link alone.
vvdd vdd_grid 0 {vdd}
rvdd vdd_grid vdd 2
lvdd vdd_grid vdd 1n
rvss_tx vss_tx vss 2
lvss_tx vss_tx vss 1n
vvrx vrx_grid 0 {vrx}
rvrx vrx_grid vrx 2
lvrx vrx_grid vrx 1n
rvss_rx vss_rx vss 2
lvss_rx vss_rx vss 1n
vvack vack_grid 0 {vrx}
rvack vack_grid vack 2
lvack vack_grid vack 1n
rvsack vsack vss 2
lvsack vsack vss 1n
vvss vss 0 0
vdrv vdrv 0 {vdd}
vdrx vdrx 0 {vrx}
vload vload 0 {vrx}
vltx vltx 0 {vdd}

* reference and range pins
iiref vdd iref dc 10u
rfast range_fast_s range_fast 1k
rslow range_slow_s range_slow 1k
vfast range_fast_s 0 {fast * vdd}
vslow range_slow_s 0 {(1 - fast) * vdd}

* assist pin
vassist assist_s 0 {assist * vdd}
xbassist assist assist_s vdrv vss sg13g2_buf_2

* islands
* A 100 ps delay keeps d_cosim from cutting steps to 3 ps at every island edge, and with
* default reltol and a 100 ps step cap no step is rejected after the islands have advanced.
.model islands d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/islands.vvp"]
aislands [ack_d done_d dq3_d dq2_d dq1_d dq0_d]
+ [finished_d req_d din3_d din2_d din1_d din0_d
+ rx_ack_d word3_d word2_d word1_d word0_d count4_d count3_d count2_d count1_d count0_d] islands

* bridges
.model to_digital_tx adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=10p fall_delay=10p)
.model to_digital_rx adc_bridge(in_low={0.45 * vrx} in_high={0.55 * vrx} rise_delay=10p fall_delay=10p)
.model to_vdd dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=40p t_fall=40p input_load=1f)
.model to_vrx dac_bridge(out_low=0 out_high={vrx} out_undef={vrx / 2} t_rise=40p t_fall=40p input_load=1f)
aack_in [ack] [ack_d] to_digital_tx
arx_in [done dq3 dq2 dq1 dq0] [done_d dq3_d dq2_d dq1_d dq0_d] to_digital_rx
asend [req_d din3_d din2_d din1_d din0_d] [req_a din3_a din2_a din1_a din0_a] to_vdd
arx_ack [rx_ack_d] [rx_ack_a] to_vrx
afinished [finished_d] [finished] to_vrx
aword [word3_d word2_d word1_d word0_d count4_d count3_d count2_d count1_d count0_d]
+ [word3 word2 word1 word0 count4 count3 count2 count1 count0] to_vrx

* kit drivers
xbreq reqin req_a vdrv vss sg13g2_buf_2
xbd0 din0 din0_a vdrv vss sg13g2_buf_2
xbd1 din1 din1_a vdrv vss sg13g2_buf_2
xbd2 din2 din2_a vdrv vss sg13g2_buf_2
xbd3 din3 din3_a vdrv vss sg13g2_buf_2
xback rx_ack rx_ack_a vdrx vss sg13g2_buf_2

* transmitter
xtx iref range_fast range_slow assist reqin din0 din1 din2 din3 ack w0_tx w1_tx w2_tx w3_tx wbias_tx wack vdd vss_tx tl_tx

* routes
xr0 w0_tx w0 vss tl_route len=1
xr1 w1_tx w1 vss tl_route len=1
xr2 w2_tx w2 vss tl_route len=5
xr3 w3_tx w3 vss tl_route len=5
xrb wbias_tx wbias vss tl_route len=5
xra wack_rx wack vss tl_route len=5

* receiver
xrx w0 w1 w2 w3 wbias rq0 rq1 rq2 rq3 dq0 dq1 dq2 dq3 done rx_ack wack_rx vrx vss_rx vack vsack tl_rx

* kit loads
xlack lack ack vltx vss sg13g2_inv_1
xlr0 lr0 rq0 vload vss sg13g2_inv_1
xlr1 lr1 rq1 vload vss sg13g2_inv_1
xlr2 lr2 rq2 vload vss sg13g2_inv_1
xlr3 lr3 rq3 vload vss sg13g2_inv_1
xld0 ld0 dq0 vload vss sg13g2_inv_1
xld1 ld1 dq1 vload vss sg13g2_inv_1
xld2 ld2 dq2 vload vss sg13g2_inv_1
xld3 ld3 dq3 vload vss sg13g2_inv_1
xldn ldn done vload vss sg13g2_inv_1

.option method=gear
.save v(vdd) v(vrx) v(reqin) v(din0) v(din1) v(din2) v(din3) v(rq0) v(rq1) v(rq2) v(rq3)
+ v(dq0) v(dq1) v(dq2) v(dq3) v(done) v(ack) v(finished) i(vvdd) i(vvrx) i(vvack)
.tran 20p {tstop} 0 100p

.control
set num_threads=1
* XSPICE cuts trtol from 7 to 1 for the whole circuit once an A device is present, which
* gave about twice the time points; the analog default moved the link latency by under 0.2 %
set xtrtol=7
stop when v(finished) > 0.5
run
meas tran idd_tx avg i(vvdd)
meas tran idd_rx avg i(vvrx)
meas tran idd_ack avg i(vvack)
let idd_ma = -(idd_tx + idd_rx + idd_ack) * 1e3
let idd_vdd_ma = -idd_tx * 1e3
let idd_vrx_ma = -idd_rx * 1e3
let idd_vack_ma = -idd_ack * 1e3
print idd_ma idd_vdd_ma idd_vrx_ma idd_vack_ma
set wr_singlescale
set wr_vecnames
wrdata link.txt v(vdd) v(vrx) v(reqin) v(din0) v(din1) v(din2) v(din3) v(rq0) v(rq1) v(rq2) v(rq3) v(dq0) v(dq1) v(dq2) v(dq3) v(done)
.endc
.end
