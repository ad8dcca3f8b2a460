encoder and assist into a fixed load: switching delay and pulse, for the model

.param inom = {fast * 40u + (1 - fast) * 12u}
.param hold = {fast * 25n + (1 - fast) * 40n}
.csparam hold = {hold}
.csparam tstop = {9 * hold}

vvdd vdd 0 {vdd}
vvss vss 0 0
vdrv vdrv 0 {vdd}
iiref vdd iref dc 10u

* range pins
vfast fast_s 0 {fast * vdd}
vslow slow_s 0 {(1 - fast) * vdd}
xbfast range_fast fast_s vdrv vss sg13g2_buf_2
xbslow range_slow slow_s vdrv vss sg13g2_buf_2

* symbols with the assist low, then high: zero, idle, one, idle each time
vreq req_s 0 pwl(0 0 {hold} 0 {hold + 0.1n} {vdd} {2 * hold} {vdd} {2 * hold + 0.1n} 0
+ {3 * hold} 0 {3 * hold + 0.1n} {vdd} {4 * hold} {vdd} {4 * hold + 0.1n} 0
+ {5 * hold} 0 {5 * hold + 0.1n} {vdd} {6 * hold} {vdd} {6 * hold + 0.1n} 0
+ {7 * hold} 0 {7 * hold + 0.1n} {vdd} {8 * hold} {vdd} {8 * hold + 0.1n} 0)
vdata data_s 0 pwl(0 0 {2.5 * hold} 0 {2.5 * hold + 0.1n} {vdd} {4.5 * hold} {vdd} {4.5 * hold + 0.1n} 0
+ {6.5 * hold} 0 {6.5 * hold + 0.1n} {vdd})
vassist assist_s 0 pwl(0 0 {4.5 * hold} 0 {4.5 * hold + 0.1n} {vdd})
xbreq req_in req_s vdrv vss sg13g2_buf_2
xbdata data_in data_s vdrv vss sg13g2_buf_2
xbassist assist assist_s vdrv vss sg13g2_buf_2

* transmit side, the assist through a 0 V ammeter that reads positive while it sinks
xbias iref range_fast range_slow vbp wbias vdd vss tl_bias
xenc vbp req_in data_in w vdd vss tl_enc
xassist vbp assist req_in data_in wa vdd vss tl_assist
vpulse w wa 0
ibias wbias vss {inom / 2}

* fixed load: a 0 V ammeter into a source at about the decoder input's idle voltage, so that the
* route and the input node are left to the model
vload w wl 0
vfixed wl vss 0.3

.option method=gear reltol=1e-4
.save v(vdd) v(req_in) v(data_in) v(assist) i(vload) i(vpulse)

.control
set num_threads=1
tran 10p $&tstop 0 200p
set wr_singlescale
set wr_vecnames
wrdata encstep.txt v(vdd) v(req_in) v(data_in) v(assist) i(vload) i(vpulse)
.endc
.end
