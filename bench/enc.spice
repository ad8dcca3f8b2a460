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
xload far far vss vss sg13_lv_nmos w=20u l=1u ad=6.8p as=6.8p pd=40.7u ps=40.7u
vsense wbias wbias_end 0
xbroute wbias_end wfar vss tl_route len=5
xbload wfar wfar vss vss sg13_lv_nmos w=20u l=1u ad=6.8p as=6.8p pd=40.7u ps=40.7u

.option method=gear reltol=1e-4
.save i(xload.d) v(far) v(w)
.control
set num_threads=1
tran 0.5n 3.0u
let ifar = v(far)
meas tran vw_idle find v(w) at=1.55u
meas tran i_idle_a find @xload.xn1[id] at=1.55u
.endc
.end
