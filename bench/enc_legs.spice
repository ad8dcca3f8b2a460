leg currents of one tl_enc into a held wire

.param fast=1
.param inom={fast ? 40u : 12u}

vdd vdd 0 {vdd}
vss vss 0 0

* vbp from a unit diode carrying I/2
xdiode vbp vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.7u ps=24.7u
ibias vbp sink {inom/2}
vsink sink 0 0

* wire held near its encoder-end voltage
vw w 0 0.6

* idle, then one, then zero
vreq req_in 0 pwl(0 0 100n 0 101n {vdd})
vdata data_in 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0)

xdut vbp req_in data_in w vdd vss tl_enc

.option method=gear reltol=1e-4
.save i(vw) i(vsink)
.control
set num_threads=1
tran 0.2n 300n
meas tran i_idle find i(vw) at=95n
meas tran i_one find i(vw) at=195n
meas tran i_zero find i(vw) at=295n
meas tran i_half find i(vsink) at=95n
let leg_ratio_error_pct = 100 * abs(i_one / (2 * i_idle) - 1)
let zero_fraction = i_zero / (2 * i_half)
let idle_fraction = i_idle / (2 * i_half)
print leg_ratio_error_pct zero_fraction idle_fraction
.endc
.end
