.subckt tl_rxbias wbias ref0 ref1 ref2 ref3 vrx vss
* unit nmos 7u/4.5u; four in parallel give w/l 6.2, so gm/id stays near 12 at 20 ua
* and the 123 um2 per side holds the leg-to-diode error near 0.6 %

* diode on the bias line
xd1 wbias wbias vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xd2 wbias wbias vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xd3 wbias wbias vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xd4 wbias wbias vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u

* leg 0
xl01 ref0 wbias vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xl02 ref0 wbias vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xl03 ref0 wbias vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xl04 ref0 wbias vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u

* leg 1
xl11 ref1 wbias vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xl12 ref1 wbias vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xl13 ref1 wbias vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xl14 ref1 wbias vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u

* leg 2
xl21 ref2 wbias vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xl22 ref2 wbias vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xl23 ref2 wbias vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xl24 ref2 wbias vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u

* leg 3
xl31 ref3 wbias vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xl32 ref3 wbias vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xl33 ref3 wbias vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xl34 ref3 wbias vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u

* end dummies
xdm1 vss vss vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xdm2 vss vss vss vss sg13_lv_nmos w=7u l=4.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u

* wiring estimate
cwb wbias vss 20f
.ends
