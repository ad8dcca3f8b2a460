power bench: the receiver with island a's supply off, and both supplies ramped in either order

.include $ROOT/spice/tl_dec.spice
.include $ROOT/spice/tl_ctree.spice
.include $ROOT/spice/tl_tx.spice
.include $ROOT/spice/tl_rx.spice
.include $ROOT/bench/route.spice

* order 0: island a stays off while vrx ramps; 1: vdd ramps first; 2: vrx ramps first
* Both islands are in reset throughout, so island a presents idle in the slow range, as
* tl_tx_ctrl does from reset, and island b holds rx_ack low.
.param order = 0
.param ramp = 10u
.param later = {ramp + 2u}
.param vdd_on = {order == 0 ? 1 : (order == 1 ? 0.1u : later)}
.param vrx_on = {order == 1 ? later : 0.1u}
.param tstop = {order == 0 ? later : later + ramp + 3u}
.param assist = 1

* supplies
vvdd vdd 0 pwl(0 0 {vdd_on} 0 {vdd_on + ramp} {vdd})
vvrx vrx 0 pwl(0 0 {vrx_on} 0 {vrx_on + ramp} {vrx})
vvss vss 0 0

* island a's pins and its reference follow its supply
iiref vdd iref pwl(0 0 {vdd_on} 0 {vdd_on + ramp} 10u)
eslow range_slow 0 vdd 0 1
eassist assist 0 vdd 0 {assist}
vlow low 0 0

* transmitter, routes and receiver
xtx iref low range_slow assist low low low low low ack w0_tx w1_tx w2_tx w3_tx wbias_tx wack vdd vss tl_tx
xr0 w0_tx w0 vss tl_route len=1
xr1 w1_tx w1 vss tl_route len=1
xr2 w2_tx w2 vss tl_route len=5
xr3 w3_tx w3 vss tl_route len=5
xrb wbias_tx wbias vss tl_route len=5
xra wack_rx wack vss tl_route len=5
xrx w0 w1 w2 w3 wbias rq0 rq1 rq2 rq3 dq0 dq1 dq2 dq3 done low wack_rx vrx vss vrx vss tl_rx

* kit loads
xldn ldn done vrx vss sg13g2_inv_1
xlack lack ack vdd vss sg13g2_inv_1

.option method=gear
.save v(vrx) v(done) v(rq0) v(rq1) v(rq2) v(rq3) v(xrx.hold)
.tran 1n {tstop} 0 20n

.control
set num_threads=1
run

* Island b's logic runs from reset only once vrx is within a tenth of its final value, so edges
* count from there, and a node already high then counts as one. A node is high above half vrx.
let up = v(vrx) gt 0.9 * vecmax(v(vrx))
let n = length(up)
let done_high = up * (v(done) gt 0.5 * v(vrx))
let done_edges = mean(abs(done_high[1,n-1] - done_high[0,n-2])) * (n - 1) + done_high[0]
let req_edges = 0
foreach bit rq0 rq1 rq2 rq3
  let high = up * (v($bit) gt 0.5 * v(vrx))
  let req_edges = req_edges + mean(abs(high[1,n-1] - high[0,n-2])) * (n - 1) + high[0]
end
let hold_end = v(xrx.hold)[n-1] / v(vrx)[n-1]
print done_edges req_edges hold_end
.endc
.end
