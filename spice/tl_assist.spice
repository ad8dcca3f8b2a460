.subckt tl_assist vbp assist req_in data_in w vdd vss

* enable gates
* start_b = not(req_in * assist)
xpst1 start_b req_in vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpst2 start_b assist vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnst1 start_b req_in nst vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnst2 nst assist vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpab assist_b assist vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnab assist_b assist vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* sink bias
* One tl_enc unit (I/2) feeds the diode while the assist is on. This is the cell's only
* static current, and with the assist off the switch opens and vbn is grounded.
xpfeed feed vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xsfeed vbn assist_b feed vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* wide units keep the sink legs' saturation voltage low, because w falls during a sink
xndiode vbn vbn vss vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xnoff vbn assist_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* holds vbn against the sink switch's gate kick
xcvbn vss vbn vss vss sg13_lv_nmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* delay chain
* Each stage charges its node from 0 V with a half-width tl_enc unit (I/4) and trips a
* skewed inverter near an nmos threshold rather than at half the supply, so the width
* scales as 1/I and moves little with vdd, and the pulse charge is the same in both
* ranges. The width is set by the two 1.3u/0.5u pmos capacitors (about 10 fF each, held
* in inversion because their nodes stay below 0.6 V while the stage runs). Each reset is
* a plain switch on start_b, so the chain clears within a gate delay once req_in falls.
xpch1 chain1 vbp vdd vdd sg13_lv_pmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xsch1 stage1 start_b chain1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrch1 stage1 start_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcch1 vdd stage1 vdd vdd sg13_lv_pmos w=1.3u l=0.5u ad=0.44p as=0.44p pd=3.28u ps=3.28u
xptr1 trip1 stage1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xntr1 trip1 stage1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpch2 chain2 vbp vdd vdd sg13_lv_pmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xsch2 stage2 trip1 chain2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrch2 stage2 start_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcch2 vdd stage2 vdd vdd sg13_lv_pmos w=1.3u l=0.5u ad=0.44p as=0.44p pd=3.28u ps=3.28u
xptr2 trip2 stage2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xntr2 trip2 stage2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* pulse gates
* pulse_b = not(req_in * assist * trip2)
xppu1 pulse_b req_in vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xppu2 pulse_b assist vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xppu3 pulse_b trip2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnpu1 pulse_b req_in npu1 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xnpu2 npu1 assist npu2 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xnpu3 npu2 trip2 vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xppi pulse pulse_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnpi pulse pulse_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* direction gates
* sink_on = not(pulse_b + data_in)
xpsk1 psk pulse_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpsk2 sink_on data_in psk vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnsk1 sink_on pulse_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnsk2 sink_on data_in vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* source_b = not(pulse * data_in)
xpso1 source_b pulse vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpso2 source_b data_in vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnso1 source_b pulse nso vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnso2 nso data_in vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* source legs
* Four tl_enc units give 2I. The pulse charge scales with the count of units here and in
* the sink legs, so a larger input capacitance is met by adding units to both.
xpsrc0 source vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xpsrc1 source vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xpsrc2 source vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xpsrc3 source vbp vdd vdd sg13_lv_pmos w=12u l=1u ad=4.08p as=4.08p pd=24.68u ps=24.68u
* the 2x steering switch of tl_enc
xssrc w source_b source vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* sink legs
* five diode units against the diode's I/2 give 2.5I, a unit more than the source, because
* a zero after a one is the slowest word and the sink carries it
xnsnk0 sink vbn vss vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xnsnk1 sink vbn vss vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xnsnk2 sink vbn vss vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xnsnk3 sink vbn vss vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xnsnk4 sink vbn vss vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* longer than the minimum to cut its off leakage at 105 C
xssnk w sink_on sink vss sg13_lv_nmos w=4u l=0.25u ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends
