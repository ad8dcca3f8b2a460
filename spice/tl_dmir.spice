.subckt tl_dmir w ref a b vrx vss
* nmos unit 8u/1u, four per side: gm/id near 20 at 12 ua and 16 at 40 ua, about 2 % pair error
* copies use two fingers round a shared drain to keep nodes a and b small

* input diode
xin1 w w vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=16.68u
xin2 w w vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=16.68u
xin3 w w vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=16.68u
xin4 w w vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=16.68u

* copy a
xca1 a w vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=16.68u
xca2 a w vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=16.68u
xca3 a w vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=16.68u
xca4 a w vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=16.68u

* copy b
xcb1 b w vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=16.68u
xcb2 b w vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=16.68u
xcb3 b w vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=16.68u
xcb4 b w vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=16.68u

* nmos dummies
xnd1 vss vss vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=16.68u
xnd2 vss vss vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=16.68u

* pmos reference diode, one unit at 0.5i
* unit 40u/1u keeps the diode overdrive near 0.12 v at 6 ua for headroom at vrx 1.08 v
xpr ref ref vrx vrx sg13_lv_pmos w=40u l=1u ng=4 ad=6.8p as=8.5p pd=44u ps=54u

* threshold source a, one unit
xpa a ref vrx vrx sg13_lv_pmos w=40u l=1u ng=4 ad=6.8p as=8.5p pd=44u ps=54u

* threshold source b, three units
xpb1 b ref vrx vrx sg13_lv_pmos w=40u l=1u ng=4 ad=6.8p as=8.5p pd=44u ps=54u
xpb2 b ref vrx vrx sg13_lv_pmos w=40u l=1u ng=4 ad=6.8p as=8.5p pd=44u ps=54u
xpb3 b ref vrx vrx sg13_lv_pmos w=40u l=1u ng=4 ad=6.8p as=8.5p pd=44u ps=54u

* pmos dummies
xpd1 vrx vrx vrx vrx sg13_lv_pmos w=40u l=1u ng=4 ad=6.8p as=8.5p pd=44u ps=54u
xpd2 vrx vrx vrx vrx sg13_lv_pmos w=40u l=1u ng=4 ad=6.8p as=8.5p pd=44u ps=54u

* wiring estimate
cw w vss 10f
cref ref vss 5f
ca a vss 2f
cb b vss 2f
.ends
