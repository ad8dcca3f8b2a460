.subckt tl_c2 a b y vrx vss
* series pull-up and pull-down onto the inverted state
xpa up a vrx vrx sg13_lv_pmos w=1.5u l=0.13u ad=0.29p as=0.29p pd=3.38u ps=3.38u
xpb x b up vrx sg13_lv_pmos w=1.5u l=0.13u ad=0.29p as=0.29p pd=3.38u ps=3.38u
xna x a dn vss sg13_lv_nmos w=0.74u l=0.13u ad=0.14p as=0.14p pd=1.86u ps=1.86u
xnb dn b vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.14p as=0.14p pd=1.86u ps=1.86u

* output inverter
xny y x vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.14p as=0.14p pd=1.86u ps=1.86u
xpy y x vrx vrx sg13_lv_pmos w=1.12u l=0.13u ad=0.21p as=0.21p pd=2.62u ps=2.62u

* weak keeper
* long and narrow so that either stack overrides it by about ten to one
xnk x y vss vss sg13_lv_nmos w=0.15u l=0.6u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xpk x y vrx vrx sg13_lv_pmos w=0.15u l=0.6u ad=0.05p as=0.05p pd=0.96u ps=0.96u

* wiring estimate
cx x vss 1f
cy y vss 1f
.ends
