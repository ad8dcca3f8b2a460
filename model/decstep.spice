decoder alone: dc transfer and current steps into its input, for the model's node and comparator parameters

.include $ROOT/spice/tl_dec.spice

.param inom = {fast * 40u + (1 - fast) * 12u}
* each level is held long enough for the node to settle at the slow corner
.param hold = {fast * 30n + (1 - fast) * 60n}
.csparam tstop = {10 * hold}

vvrx vrx 0 {vrx}
vvss vss 0 0
vload vload 0 {vrx}

* bias line at its nominal 0.5I, from a bench source, so the decoder is characterised without the
* transmitter's bias chain
ibias vrx wbias {inom / 2}
xrxbias wbias ref0 ref1 ref2 ref3 vcn vcp vcla vclb hold vrx vss tl_rxbias

* wire current in units of I: a dc level set by vsweep, and steps with 100 ps edges from idle to
* a zero, back, to a one and back, first with a large overdrive past each trip and then with a
* small one
* The source impedance is 10 Mohm in parallel with 20 fF, about the encoder's cascoded output.
vsweep x 0 dc 1
vstep y 0 dc 0 pwl(0 0 {hold} 0 {hold + 0.1n} -1 {2 * hold} -1 {2 * hold + 0.1n} 0.25
+ {3 * hold} 0.25 {3 * hold + 0.1n} 2 {4 * hold} 2 {4 * hold + 0.1n} -0.25
+ {5 * hold} -0.25 {5 * hold + 0.1n} -0.65 {6 * hold} -0.65 {6 * hold + 0.1n} -0.25
+ {7 * hold} -0.25 {7 * hold + 0.1n} 0.75 {8 * hold} 0.75 {8 * hold + 0.1n} 0.25
+ {9 * hold} 0.25 {9 * hold + 0.1n} 0)
bw vss w i={inom} * (v(x) + v(y))
rsource w vss 10meg
csource w vss 20f

* decoder under test, the other three idle at I
xdec w ref0 vcn vcp vcla vclb hold req_out data_out vrx vss tl_dec
iw1 vss w1 {inom}
iw2 vss w2 {inom}
iw3 vss w3 {inom}
xdec1 w1 ref1 vcn vcp vcla vclb hold rq1 dq1 vrx vss tl_dec
xdec2 w2 ref2 vcn vcp vcla vclb hold rq2 dq2 vrx vss tl_dec
xdec3 w3 ref3 vcn vcp vcla vclb hold rq3 dq3 vrx vss tl_dec

* next stages
xlrq lrq req_out vload vss sg13g2_inv_1
xldq ldq data_out vload vss sg13g2_inv_1
xpair req_out rq1 pair vrx vss tl_c2

.option method=gear reltol=1e-4
.save v(x) v(y) v(w) v(req_out) v(data_out) v(vrx)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* transfer, wire current from 1 % to 250 % of I
dc vsweep 0.01 2.5 5m
wrdata decdc.txt v(x) v(w) v(req_out) v(data_out) v(vrx)

* steps from idle to zero, idle, one and idle
alter vsweep dc = 1
tran 10p $&tstop 0 200p
wrdata decstep.txt v(y) v(w) v(req_out) v(data_out) v(vrx)
.endc
.end
