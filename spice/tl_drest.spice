.subckt tl_drest a b req_out data_out vrx vss

* restoring inverters on the comparator nodes
* first stage on a skewed to a threshold near 0.45 v, where the nmos copies see nearly
* the diode's drain voltage and the mirror error from drain-induced lowering is small
xna1 an a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xpa1 an a vrx vrx sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xna2 ap an vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.25p as=0.25p pd=2.16u ps=2.16u
xpa2 ap an vrx vrx sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.38p as=0.38p pd=2.92u ps=2.92u
xnb1 bn b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpb1 bn b vrx vrx sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.38p as=0.38p pd=2.92u ps=2.92u
xnb2 bp bn vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.25p as=0.25p pd=2.16u ps=2.16u
xpb2 bp bn vrx vrx sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.38p as=0.38p pd=2.92u ps=2.92u

* data out, not b
xnd data_out bp vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=0.5p as=0.5p pd=3.64u ps=3.64u
xpd data_out bp vrx vrx sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.76p as=0.76p pd=5.5u ps=5.5u

* xnor as aoi22 of (a, not b) and (not a, b)
xnx1 x ap n1 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=0.5p as=0.5p pd=3.64u ps=3.64u
xnx2 n1 bn vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=0.5p as=0.5p pd=3.64u ps=3.64u
xnx3 x an n2 vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=0.5p as=0.5p pd=3.64u ps=3.64u
xnx4 n2 bp vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=0.5p as=0.5p pd=3.64u ps=3.64u
xpx1 p1 ap vrx vrx sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.76p as=0.76p pd=5.5u ps=5.5u
xpx2 p1 bn vrx vrx sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.76p as=0.76p pd=5.5u ps=5.5u
xpx3 x an p1 vrx sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.76p as=0.76p pd=5.5u ps=5.5u
xpx4 x bp p1 vrx sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.76p as=0.76p pd=5.5u ps=5.5u

* req out buffer, two stages so that req trails data
xnr1 xn x vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.25p as=0.25p pd=2.16u ps=2.16u
xpr1 xn x vrx vrx sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.38p as=0.38p pd=2.92u ps=2.92u
xnr2 req_out xn vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=0.5p as=0.5p pd=3.64u ps=3.64u
xpr2 req_out xn vrx vrx sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.76p as=0.76p pd=5.5u ps=5.5u

* wiring estimate
can an vss 1f
cap ap vss 1f
cbn bn vss 1f
cbp bp vss 1f
cx x vss 1f
cxn xn vss 1f
.ends
