.subckt tl_bias iref range_fast range_slow vbp wbias vdd vss

* reference diode, five units of 2 uA
xnref0 iref iref vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnref1 iref iref vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnref2 iref iref vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnref3 iref iref vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnref4 iref iref vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* slow leg, six units
xnslow0 vbp iref tslow vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnslow1 vbp iref tslow vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnslow2 vbp iref tslow vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnslow3 vbp iref tslow vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnslow4 vbp iref tslow vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnslow5 vbp iref tslow vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* fast leg, twenty units
xnfast0 vbp iref tfast vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfast1 vbp iref tfast vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfast2 vbp iref tfast vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfast3 vbp iref tfast vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfast4 vbp iref tfast vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfast5 vbp iref tfast vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfast6 vbp iref tfast vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfast7 vbp iref tfast vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfast8 vbp iref tfast vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfast9 vbp iref tfast vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfast10 vbp iref tfast vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfast11 vbp iref tfast vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfast12 vbp iref tfast vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfast13 vbp iref tfast vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfast14 vbp iref tfast vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfast15 vbp iref tfast vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfast16 vbp iref tfast vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfast17 vbp iref tfast vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfast18 vbp iref tfast vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnfast19 vbp iref tfast vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* leg switches
xsslow tslow gslow vss vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsfast tfast gfast vss vss sg13_lv_nmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.7u ps=16.7u

* switch gate ramps
* The second inverter is starved by long, narrow devices and drives a large gate capacitor,
* so a range change moves the legs over a few hundred nanoseconds and the receive thresholds keep up.
xnislow bslow range_slow vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpislow bslow range_slow vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnrslow gslow bslow vss vss sg13_lv_nmos w=0.15u l=8u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xprslow gslow bslow vdd vdd sg13_lv_pmos w=0.15u l=8u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcrslow vss gslow vss vss sg13_lv_nmos w=8u l=8u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xnifast bfast range_fast vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpifast bfast range_fast vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnrfast gfast bfast vss vss sg13_lv_nmos w=0.15u l=8u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xprfast gfast bfast vdd vdd sg13_lv_pmos w=0.15u l=8u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcrfast vss gfast vss vss sg13_lv_nmos w=8u l=8u ad=2.72p as=2.72p pd=16.7u ps=16.7u

* vbp diode, two units of 0.5I
xpd0 vbp vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.7u ps=24.7u
xpd1 vbp vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.7u ps=24.7u

* bias line source, one unit
xpw wbias vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.7u ps=24.7u

* wiring estimate
cvbp vbp vss 20f
cgs gslow vss 2f
cgf gfast vss 2f
.ends
