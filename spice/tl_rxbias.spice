.subckt tl_rxbias wbias ref0 ref1 ref2 ref3 vcn vcp vcla vclb hold vrx vss
* nmos unit 8u/9u: 288 um2 a side holds each leg against the diode near 0.55 % at gm/id 17 (6 ua)
* the legs are cascoded so that their drains sit at the diode's voltage, see the leg cascode gate

* diode on the bias line, four units at 0.5i
xd1 wbias wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xd2 wbias wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xd3 wbias wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xd4 wbias wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* leg 0, 0.5i into its decoder's reference diode
xl01 s0 wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xl02 s0 wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xl03 s0 wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xl04 s0 wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xc0 ref0 vcl s0 vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u

* leg 1, 0.5i into its decoder's reference diode
xl11 s1 wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xl12 s1 wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xl13 s1 wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xl14 s1 wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xc1 ref1 vcl s1 vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u

* leg 2, 0.5i into its decoder's reference diode
xl21 s2 wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xl22 s2 wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xl23 s2 wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xl24 s2 wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xc2 ref2 vcl s2 vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u

* leg 3, 0.5i into its decoder's reference diode
xl31 s3 wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xl32 s3 wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xl33 s3 wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xl34 s3 wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xc3 ref3 vcl s3 vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u

* leg cascode gate: replicas of one cascode and one unit at an eighth of i hold the legs'
* drains at the diode's voltage; the kit's long devices still gain about 6 % from 0.3 v of drain
* at 6 ua, and at vrx 1.08 v the cascodes fall into triode without starving the legs
xpmc vcl pm vrx vrx sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xgcl vcl vcl cl vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xgcu2 cl cl vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* bias legs of 0.25i each, the vcp leg into the source cascode replica
xlm1 pm wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xlm2 pm wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xlp1 vcp wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xlp2 vcp wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* pmos mirror sourcing the nmos-side stacks, half a leg each for the copy cascode replica
* and the clamp a replica
xpm pm pm vrx vrx sg13_lv_pmos w=16u l=2u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u
xpmn vcn pm vrx vrx sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xpma vcla pm vrx vrx sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* copy cascode gate: a cascode replica over one input unit, both at an eighth of i, so copy a's
* drain sits at the input diode's own voltage at the 0.5i trip
* The replica runs at the diode's density at the trip, not at idle, because with ff at 105 c the
* diode sits below four kt/q and a copy drain only 20 mv higher carries a fifth more current.
* Its gate offset moves every copy drain, so it has the copy cascodes' length and density.
xgcn vcn vcn cn vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=0.43p as=0.43p pd=3.18u ps=3.18u
xgcu cn cn vss vss sg13_lv_nmos w=13u l=1u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u

* source cascode gate: two source units at ref0 under a cascode replica, fed a quarter of i, so
* the units sit at half their current in triode and the replica, at five times cascode b's
* density, adds the rest of the sources' drain voltage; it tracks both ranges and every corner
xgsp1 rp ref0 vrx vrx sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u
xgsp2 rp ref0 vrx vrx sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u
xgcp vcp vcp rp vrx sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.14p as=0.14p pd=1.48u ps=1.48u

* clamp a gate: node a idles at the threshold of a replica of inverter a with a strong nmos,
* about 0.1 v under inverter a's own; the nmos replica at the clamp's idle density sets the gate
xgan la la vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xgap la la vrx vrx sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xgka vcla vcla la vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* clamp b gate: node b idles at the threshold of a replica of inverter b with a weak nmos, which
* follows inverter b's own threshold over process, supply and temperature about 0.2 v above it;
* the pmos replica at the clamp's idle density sets the gate
xgbn nb nb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xgbp nb nb vrx vrx sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xgkb nb vclb vclb vrx sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlb1 vclb wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* bias detector: a unit copy of the bias line, mirrored up by four, against a long nmos load
* hold stays high, and every decoder shows idle, until the mirrored copy wins. It trips at 3.0 ua
* of bias line current at tt and 1.5 to 4.9 ua over the corners, about half the slow range's
* 6 ua and under it with 18 % to spare at ff 1.32 v. Only the bias drives ok up, so a line
* without a transmitter holds, and hold follows vrx while it ramps.
xhn hm wbias vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xhm hm hm vrx vrx sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xho ok hm vrx vrx sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xhl ok vrx vss vss sg13_lv_nmos w=0.5u l=22u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhn1 hold ok vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhp1 hold ok vrx vrx sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* end dummies
xdm1 vss vss vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xdm2 vss vss vss vss sg13_lv_nmos w=8u l=9u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* wiring estimate
cwb wbias vss 30f
.ends
