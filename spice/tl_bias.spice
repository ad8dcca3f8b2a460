.subckt tl_bias iref range_fast range_slow vbp wbias vdd vss
* nmos unit 6u/20u at 2 ua, gm/id 9.4 at 27 c: the 600 um2 reference against the 360 um2
* slow leg of the bias line holds their current ratio near 0.25 %
* a 20 um unit still gains about 12 % per volt of drain, so every leg sits under a cascode
* biased by the reference's own cascode diode, which holds the leg drains at dref

* reference, cascode diode over five units
xcref iref iref dref vss sg13_lv_nmos w=20u l=1u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xmref1 dref dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmref2 dref dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmref3 dref dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmref4 dref dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmref5 dref dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* vbp legs: 4 ua always, 8 ua more with either range pin, 28 ua more with range_fast
* The 4 ua kept with both pins low biases every node of both paths, so the start from
* reset ramps like a range change. Both pins high give the fast range's 40 ua.
xmwh1 hold_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmwh2 hold_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xcwh vbp_diode iref hold_mirror vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmws1 slow_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmws2 slow_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmws3 slow_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmws4 slow_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xcws slow_steer iref slow_mirror vss sg13_lv_nmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xtws vbp_diode slow_on slow_steer vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdws vdd slow_off slow_steer vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmwf1 fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmwf2 fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmwf3 fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmwf4 fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmwf5 fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmwf6 fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmwf7 fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmwf8 fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmwf9 fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmwf10 fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmwf11 fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmwf12 fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmwf13 fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmwf14 fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xcwf fast_steer iref fast_mirror vss sg13_lv_nmos w=56u l=1u ad=19.04p as=19.04p pd=112.7u ps=112.7u
xtwf vbp_diode fast_on fast_steer vss sg13_lv_nmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u
xdwf vdd fast_off fast_steer vss sg13_lv_nmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u

* bias line legs at half the vbp legs' current
xmlh1 line_hold_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xclh vbw iref line_hold_mirror vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmls1 line_slow_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmls2 line_slow_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xcls line_slow_steer iref line_slow_mirror vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xtls vbw slow_on line_slow_steer vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdls vdd slow_off line_slow_steer vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmlf1 line_fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmlf2 line_fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmlf3 line_fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmlf4 line_fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmlf5 line_fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmlf6 line_fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmlf7 line_fast_mirror dref vss vss sg13_lv_nmos w=6u l=20u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xclf line_fast_steer iref line_fast_mirror vss sg13_lv_nmos w=28u l=1u ad=9.52p as=9.52p pd=56.68u ps=56.68u
xtlf vbw fast_on line_fast_steer vss sg13_lv_nmos w=7u l=0.13u ad=2.38p as=2.38p pd=14.68u ps=14.68u
xdlf vdd fast_off line_fast_steer vss sg13_lv_nmos w=7u l=0.13u ad=2.38p as=2.38p pd=14.68u ps=14.68u

* steering gates
* A leg that is not selected is steered into vdd rather than switched off, so the
* mirror's gate line never takes channel charge and both paths keep their ratio.
xpnor1 nor_stack range_slow vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpnor2 no_range range_fast nor_stack vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnnor1 no_range range_slow vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnnor2 no_range range_fast vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpinf not_fast range_fast vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xninf not_fast range_fast vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpslowon slow_on no_range vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnslowon slow_on no_range vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpslowoff slow_off slow_on vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnslowoff slow_off slow_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpfaston fast_on not_fast vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnfaston fast_on not_fast vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpfastoff fast_off fast_on vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnfastoff fast_off fast_on vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* vbp diode
* The units match tl_enc's legs, and the series device copies the encoder's steering
* switch, so the diode's drain sits where the legs' drains sit when the switch limits them.
xpd1 vbp_drain vbp_diode vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xpd2 vbp_drain vbp_diode vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xpds vbp_diode vss vbp_drain vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* vbp lag
* The wire current must follow a range change no faster than the receiver's thresholds,
* which lag through the vbw node, tl_rxbias's diode and each decoder's reference diode.
* The capacitance on the diode node and the rc to the pin give vbp lags of the same sum,
* so the steered legs can step and no gate ramp is needed.
xcd1 vdd vbp_diode vdd vdd sg13_lv_pmos w=20u l=20u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xcd2 vdd vbp_diode vdd vdd sg13_lv_pmos w=20u l=20u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xcd3 vdd vbp_diode vdd vdd sg13_lv_pmos w=20u l=20u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xcd4 vdd vbp_diode vdd vdd sg13_lv_pmos w=20u l=20u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xcd5 vdd vbp_diode vdd vdd sg13_lv_pmos w=20u l=20u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xcd6 vdd vbp_diode vdd vdd sg13_lv_pmos w=20u l=20u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xrp vbp_diode vbp vss rppd w=1e-6 l=25e-6
xcp1 vdd vbp vdd vdd sg13_lv_pmos w=20u l=20u ad=6.8p as=6.8p pd=40.68u ps=40.68u
xcp2 vdd vbp vdd vdd sg13_lv_pmos w=20u l=20u ad=6.8p as=6.8p pd=40.68u ps=40.68u

* vbw diode and bias line source
* The bias line has its own diode, because the vbp diode must keep tl_enc's units.
* pmos unit 25u/6u at gm/id 12.6 (3 ua, 27 c): 300 um2 a side holds the ratio near 0.23 %
xpw1 vbw vbw vdd vdd sg13_lv_pmos w=25u l=6u ad=8.5p as=8.5p pd=50.68u ps=50.68u
xpw2 vbw vbw vdd vdd sg13_lv_pmos w=25u l=6u ad=8.5p as=8.5p pd=50.68u ps=50.68u
xps1 wbias vbw vdd vdd sg13_lv_pmos w=25u l=6u ad=8.5p as=8.5p pd=50.68u ps=50.68u
xps2 wbias vbw vdd vdd sg13_lv_pmos w=25u l=6u ad=8.5p as=8.5p pd=50.68u ps=50.68u

* wiring estimate
cvbp vbp vss 20f
cvbw vbw vss 10f
.ends
