.subckt tl_dmir w ref ca cb pa pb vrx vss
* nmos unit 13u/1u in two fingers, four per side: 52 um2 a side at a lower gm/id than a
* 0.5 um unit of the same area, and the longer copies gain far less current from their
* drain voltage, so the cascode gate's own error reaches the trips much less
* the copies' drains sit below the cascodes in tl_drest, off the comparator nodes

* input diode
xin1 w w vss vss sg13_lv_nmos w=13u l=1u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u
xin2 w w vss vss sg13_lv_nmos w=13u l=1u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u
xin3 w w vss vss sg13_lv_nmos w=13u l=1u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u
xin4 w w vss vss sg13_lv_nmos w=13u l=1u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u

* copy a
xca1 ca w vss vss sg13_lv_nmos w=13u l=1u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u
xca2 ca w vss vss sg13_lv_nmos w=13u l=1u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u
xca3 ca w vss vss sg13_lv_nmos w=13u l=1u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u
xca4 ca w vss vss sg13_lv_nmos w=13u l=1u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u

* copy b
xcb1 cb w vss vss sg13_lv_nmos w=13u l=1u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u
xcb2 cb w vss vss sg13_lv_nmos w=13u l=1u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u
xcb3 cb w vss vss sg13_lv_nmos w=13u l=1u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u
xcb4 cb w vss vss sg13_lv_nmos w=13u l=1u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u

* nmos dummies
xnd1 vss vss vss vss sg13_lv_nmos w=13u l=1u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u
xnd2 vss vss vss vss sg13_lv_nmos w=13u l=1u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u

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
