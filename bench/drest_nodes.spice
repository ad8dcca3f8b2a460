capacitance of the comparator nodes of tl_drest

.param fast=1
.param inom={fast ? 40u : 12u}

vrx vrx 0 {vdd}
vss vss 0 0
vhold hold 0 0

* mirror copies and threshold sources at idle
ica ca 0 {inom}
icb cb 0 {inom}
ipa 0 pa {inom/2}
ipb 0 pb {1.5*inom}

* copy cascode gate, a cascode replica over one input unit at I/8
ivcn 0 vcn {inom/8}
xgcn vcn vcn cn vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=0.43p as=0.43p pd=3.18u ps=3.18u
xgcu cn cn vss vss sg13_lv_nmos w=13u l=1u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u

* source cascode gate, two source units at the reference under a cascode replica fed I/4
iref ref 0 {inom/2}
xref1 ref ref vrx vrx sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u
xref2 ref ref vrx vrx sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u
xgsp1 rp ref vrx vrx sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u
xgsp2 rp ref vrx vrx sg13_lv_pmos w=16u l=4u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u
xgcp vcp vcp rp vrx sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.14p as=0.14p pd=1.48u ps=1.48u
ivcp vcp 0 {inom/4}

* clamp a gate, inverter a replica under a follower diode at I/8
ivcla 0 vcla {inom/8}
xgan la la vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xgap la la vrx vrx sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xgka vcla vcla la vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* clamp b gate, the mirror image sunk at I/8
ivclb vclb 0 {inom/8}
xgbn nb nb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xgbp nb nb vrx vrx sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xgkb nb vclb vclb vrx sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

xdut ca cb pa pb vcn vcp vcla vclb hold req_out data_out vrx vss tl_drest

* test currents into the comparator nodes, one at a time
* A top-level node named after an inner net is that net once ngspice flattens the deck.
iinja 0 xdut.a dc 0 ac 1
iinjb 0 xdut.b dc 0 ac 0

.option method=gear reltol=1e-4
.save v(xdut.a) v(xdut.b)

.control
set num_threads=1
op
let node_a_v = v(xdut.a)
let node_b_v = v(xdut.b)
print node_a_v node_b_v

* C = Im(I/V)/omega with I = 1 A, checked at half and twice the frequency
ac lin 4 0.5g 2g
let cap_a = 1e15*imag(1/v(xdut.a))/(2*pi*real(frequency))

alter @iinja[acmag] = 0
alter @iinjb[acmag] = 1
ac lin 4 0.5g 2g
let cap_b = 1e15*imag(1/v(xdut.b))/(2*pi*real(frequency))

* the first sweep's vectors stay in its own plot
let node_a_ff = ac1.cap_a[1]
let node_b_ff = cap_b[1]
let node_cap_ff = max(node_a_ff, node_b_ff)
let node_a_ff_low = ac1.cap_a[0]
let node_a_ff_high = ac1.cap_a[3]
let node_b_ff_low = cap_b[0]
let node_b_ff_high = cap_b[3]
print node_a_ff node_b_ff node_cap_ff
print node_a_ff_low node_a_ff_high node_b_ff_low node_b_ff_high
.endc
.end
