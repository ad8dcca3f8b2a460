.subckt tl_dmir w ref ca cb pa pb vrx vss
* nmos unit 26u/0.5u in four fingers, four per side: 52 um2 a side holds the input pair near
* 2.1 % at 12 ua and 27 c, the largest share of the 1.5i trip sigma, and the short length keeps
* gm/id near 20 at 40 to 80 ua for the input node's time constant
* the copies' drains sit below the cascodes in tl_drest, off the comparator nodes

* input diode
xin1 w w vss vss sg13_lv_nmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=40.38u
xin2 w w vss vss sg13_lv_nmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=40.38u
xin3 w w vss vss sg13_lv_nmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=40.38u
xin4 w w vss vss sg13_lv_nmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=40.38u

* copy a
xca1 ca w vss vss sg13_lv_nmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=40.38u
xca2 ca w vss vss sg13_lv_nmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=40.38u
xca3 ca w vss vss sg13_lv_nmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=40.38u
xca4 ca w vss vss sg13_lv_nmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=40.38u

* copy b
xcb1 cb w vss vss sg13_lv_nmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=40.38u
xcb2 cb w vss vss sg13_lv_nmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=40.38u
xcb3 cb w vss vss sg13_lv_nmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=40.38u
xcb4 cb w vss vss sg13_lv_nmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=40.38u

* nmos dummies
xnd1 vss vss vss vss sg13_lv_nmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=40.38u
xnd2 vss vss vss vss sg13_lv_nmos w=26u l=0.5u ng=4 ad=4.42p as=6.63p pd=27.36u ps=40.38u

* pmos unit 16u/4u at 0.25i: gm/id near 15 at 3 ua, and 64 um2 units hold source b against
* the reference diode near 0.35 %; the low vsg leaves the sources 0.2 v of drain at vrx 1.08 v

* reference diode, two units at 0.5i
xpr1 ref ref vrx vrx sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u
xpr2 ref ref vrx vrx sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u

* threshold source a, two units
xpa1 pa ref vrx vrx sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u
xpa2 pa ref vrx vrx sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u

* threshold source b, six units
xpb1 pb ref vrx vrx sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u
xpb2 pb ref vrx vrx sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u
xpb3 pb ref vrx vrx sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u
xpb4 pb ref vrx vrx sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u
xpb5 pb ref vrx vrx sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u
xpb6 pb ref vrx vrx sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u

* pmos dummies
xpd1 vrx vrx vrx vrx sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u
xpd2 vrx vrx vrx vrx sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u

.ends
