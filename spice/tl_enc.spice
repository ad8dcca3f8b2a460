.subckt tl_enc vbp req_in data_in w vdd vss

* 1x leg, two units
xp1x0 leg1 vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.7u ps=24.7u
xp1x1 leg1 vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.7u ps=24.7u

* 2x leg, four units
xp2x0 leg2 vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.7u ps=24.7u
xp2x1 leg2 vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.7u ps=24.7u
xp2x2 leg2 vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.7u ps=24.7u
xp2x3 leg2 vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.7u ps=24.7u

* steering pairs
xs1w w g1w leg1 vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs1d vss g1d leg1 vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs2w w g2w leg2 vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xs2d vss g2d leg2 vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.7u ps=16.7u

* steering gates
* g1w waits for g2w and g2w waits for g1w, so a one is entered and left make-before-break.
* g1w = not(reqb + data_in*g2w)
xnrb reqb req_in vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xprb reqb req_in vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpa1 pa1 data_in vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpb1 pa1 g2w vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpc1 g1w reqb pa1 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xna1 g1w data_in na1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnb1 na1 g2w vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnc1 g1w reqb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* g2w = not(data_in*(req_in + g1w))
xpa2 g2w data_in vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpb2 pb2 req_in vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpc2 g2w g1w pb2 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xna2 g2w data_in na2 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnb2 na2 req_in vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnc2 na2 g1w vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* dump gates
xnd1 g1d g1w vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpd1 g1d g1w vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnd2 g2d g2w vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpd2 g2d g2w vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends
