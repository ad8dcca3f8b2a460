pulse charge of tl_assist alone, with the wire held

.param inom={fast ? 40u : 12u}

vdd vdd 0 {vdd}
vss vss 0 0

* bias from a kit diode, as tl_enc's units see it
ibias vbp 0 {inom/2}
xdiode vbp vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u

* wire held near its idle level, and the ammeter positive while the cell sinks
vhold hold 0 0.6
vw hold w 0

* a sink pulse at 100 ns with data low, a source pulse at 300 ns with data high
vassist assist 0 {vdd}
vdata data_in 0 pwl(0 0 250n 0 250.1n {vdd})
vreq req_in 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0)

xdut vbp assist req_in data_in w vdd vss tl_assist

.option method=gear reltol=1e-4
.save i(vw)
.tran 20p 450n 0 100p

.control
set num_threads=1
run
meas tran sink_q integ i(vw) from=100n to=200n
meas tran source_q integ i(vw) from=300n to=400n
let pulse_sink_fc = sink_q * 1e15
let pulse_source_fc = -source_q * 1e15
print pulse_sink_fc pulse_source_fc
.endc
.end
