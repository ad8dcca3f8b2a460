mirror ratios of one decoder's tl_dmir

.param inom={fast ? 40u : 12u}

vrx vrx 0 {vdd}
vss vss 0 0

* I into the input diode, 0.5I out of the reference diode
iw 0 win {inom}
vw win w 0
iref rsink 0 {inom/2}
vr ref rsink 0

* copy drains held at the input diode's voltage
ehold hold 0 w 0 1
vca hold ca 0
vcb hold cb 0

* source drains held 0.3 V below vrx
vsrc srchold 0 {vdd-0.3}
vpa pa srchold 0
vpb pb srchold 0

xdut w ref ca cb pa pb vrx vss tl_dmir

.control
set num_threads=1
op
let copy_a_ratio = i(vca) / i(vw)
let copy_b_ratio = i(vcb) / i(vw)
let source_a_ratio = i(vpa) / i(vr)
let source_b_ratio = i(vpb) / (3 * i(vr))
compose errors values abs(copy_a_ratio - 1) abs(copy_b_ratio - 1) abs(source_a_ratio - 1) abs(source_b_ratio - 1)
let copy_error_pct = 100 * vecmax(errors)
let vw = v(w)
let vsg_ref = v(vrx) - v(ref)
print copy_a_ratio copy_b_ratio source_a_ratio source_b_ratio copy_error_pct vw vsg_ref
.endc
.end
