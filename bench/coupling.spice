coupling bench: an idle 5 mm bit beside the acknowledge route toggling at the handshake rate

.include $ROOT/spice/tl_dec.spice
.include $ROOT/spice/tl_ctree.spice
.include $ROOT/spice/tl_tx.spice
.include $ROOT/spice/tl_rx.spice
.include $ROOT/bench/route.spice

* Eight aggressor pulses, one a handshake cycle of the link at tt (18.1 ns fast, 34.2 ns slow),
* so that the bit recovers between edges as it does in the link.
.param period = {fast * 18n + (1 - fast) * 34n}
.param start = 30n
.param tstop = {start + 9 * period}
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
vfast fast_s 0 {fast * vdd}
vslow slow_s 0 {(1 - fast) * vdd}
xbfast range_fast fast_s vdrv vss sg13g2_buf_2
xbslow range_slow slow_s vdrv vss sg13g2_buf_2

* assist pin
vassist assist_s 0 {assist * vdd}
xbassist assist assist_s vdrv vss sg13g2_buf_2

* request, data and rx_ack held low, so every bit idles at I
vlow low_s 0 0
xbidle idle low_s vdrv vss sg13g2_buf_2
xback rx_ack low_s vdrx vss sg13g2_buf_2

* transmitter
xtx iref range_fast range_slow assist idle idle idle idle idle ack w0_tx w1_tx w2_tx w3_tx wbias_tx wack vdd vss_tx tl_tx

* routes; bit 3 runs beside the aggressor
xr0 w0_tx w0 vss tl_route len=1
xr1 w1_tx w1 vss tl_route len=1
xr2 w2_tx w2 vss tl_route len=5
xr3 w3_tx w3 agg_tx agg_rx vss tl_route_pair len=5
xrb wbias_tx wbias vss tl_route len=5
xra wack_rx wack vss tl_route len=5

* receiver
xrx w0 w1 w2 w3 wbias rq0 rq1 rq2 rq3 dq0 dq1 dq2 dq3 done rx_ack wack_rx vrx vss_rx vack vsack tl_rx

* aggressor: a second acknowledge driver and restoring pair at the far end
vagg agg_s 0 pulse(0 {vrx} {start} 50p 50p {period / 2 - 50p} {period} 8)
xbagg agg_in agg_s vdrx vss sg13g2_buf_2
xaggdrv agg_in agg_rx vrx vss_rx vack vsack tl_ackdrv
xaggrx agg_tx agg_ack vdd vss_tx tl_ackrx

* kit loads
xlack lack ack vltx vss sg13g2_inv_1
xlagg lagg agg_ack vltx vss sg13g2_inv_1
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
.save v(vrx) v(rq3) v(dq3) v(w3) v(vss_rx) v(agg_tx)
.tran 20p {tstop} 0 100p

.control
set num_threads=1
run
* the input node against the decoders' own ground, which the rails now move
let w3_local = v(w3) - v(vss_rx)
set wr_singlescale
set wr_vecnames
wrdata coupling.txt v(vrx) v(rq3) v(dq3) w3_local v(agg_tx)
.endc
.end
