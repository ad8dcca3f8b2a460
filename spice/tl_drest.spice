.subckt tl_drest ca cb pa pb vcn vcp vcla vclb hold req_out data_out vrx vss

* cascodes; the mirror drains sit below them, so each comparator node carries only small devices
* the copy cascodes are 0.5 um long, because a minimum-length cascode's threshold and length
* spread moved the copy drains by several mv; both run at the replica's density at their own
* trip current, and a is wide enough to stay saturated at slow_cold
xcna a vcn ca vss sg13_lv_nmos w=5u l=0.5u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u
xcnb b vcn cb vss sg13_lv_nmos w=15u l=0.5u ng=4 ad=2.55p as=3.83p pd=16.36u ps=24.54u
xcpa a vcp pa vrx sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcpb b vcp pb vrx sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.36u ps=20.04u

* clamps, followers that hold each node near its inverter's threshold at idle
* a clamp turns off as its node departs, so it never slows a symbol edge
xkla vrx vcla a vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xklb vss vclb b vrx sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u

* restoring inverters, a skewed to about 0.65 v and b to about 0.55 v at tt, each about 0.2 v
* from its clamp level; inverter b drives data out itself, so data leads req by two stages
xna1 an a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xpa1 an a vrx vrx sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xnb1 data_out b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpb1 data_out b vrx vrx sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnb2 bp data_out vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.25p as=0.25p pd=2.16u ps=2.16u
xpb2 bp data_out vrx vrx sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.38p as=0.38p pd=2.92u ps=2.92u

* req out = nand(not a, b) + hold, low only at idle; a high with b low never occurs, so this is
* the xnor. hold from tl_rxbias forces idle while the bias line is down; its series pmos is
* twice a pull-up so that a valid edge loses little
xnr1 req_out an nr vss sg13_lv_nmos w=2.96u l=0.13u ng=2 ad=0.5p as=1p pd=3.64u ps=7.28u
xnr2 nr bp vss vss sg13_lv_nmos w=2.96u l=0.13u ng=2 ad=0.5p as=1p pd=3.64u ps=7.28u
xnrh req_out hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpr1 req_out an rh vrx sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.76p as=0.76p pd=5.5u ps=5.5u
xpr2 req_out bp rh vrx sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.76p as=0.76p pd=5.5u ps=5.5u
xprh rh hold vrx vrx sg13_lv_pmos w=4.48u l=0.13u ng=2 ad=0.76p as=1.52p pd=5.16u ps=10.32u

* decoupling of the shared bias gates, 4u/4u mos capacitors near 0.2 pf each
xdcn vss vcn vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdcla vss vcla vss vss sg13_lv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdcp vrx vcp vrx vrx sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdclb vrx vclb vrx vrx sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends
