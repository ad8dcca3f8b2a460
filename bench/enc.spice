encoder levels over a 5 mm route

.include $ROOT/bench/route.spice

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u

* range pins
vfast fastsrc 0 {vdd*fast}
vslow slowsrc 0 {vdd*(1-fast)}
xbf range_fast fastsrc vdd vss sg13g2_buf_2
xbs range_slow slowsrc vdd vss sg13g2_buf_2

* words: idle, one, idle, zero, idle, one
vdata datasrc 0 pwl(0 0 1.5u 0 1.5001u {vdd} 2.1u {vdd} 2.1001u 0 2.7u 0 2.7001u {vdd})
vreq reqsrc 0 pwl(0 0 1.6u 0 1.6001u {vdd} 1.9u {vdd} 1.9001u 0 2.2u 0 2.2001u {vdd} 2.5u {vdd} 2.5001u 0 2.8u 0 2.8001u {vdd})
xbd data_in datasrc vdd vss sg13g2_buf_2
xbr req_in reqsrc vdd vss sg13g2_buf_2

xbias iref range_fast range_slow vbp wbias vdd vss tl_bias
xenc vbp req_in data_in w vdd vss tl_enc
xroute w far vss tl_route len=5
vmeas far far_d 0
xload far_d far_d vss vss sg13_lv_nmos w=20u l=1u ad=6.8p as=6.8p pd=40.7u ps=40.7u
xbroute wbias wfar vss tl_route len=5
xbload wfar wfar vss vss sg13_lv_nmos w=20u l=1u ad=6.8p as=6.8p pd=40.7u ps=40.7u

.option method=gear reltol=1e-4
.save v(far) i(vmeas)
.control
set num_threads=1
tran 0.5n 3.0u
meas tran i_idle find i(vmeas) at=1.55u
meas tran i_one find i(vmeas) at=1.85u
meas tran i_zero find i(vmeas) at=2.45u
meas tran i_dip min i(vmeas) from=1.6u to=1.7u
let i_idle_ua = i_idle * 1e6
let i_one_ua = i_one * 1e6
let i_zero_ua = i_zero * 1e6
let i_dip_ua = i_dip * 1e6
print i_idle_ua i_one_ua i_zero_ua i_dip_ua
.endc
.end
