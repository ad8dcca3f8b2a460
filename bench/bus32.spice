bus bench: 32 bits on 5 mm routes as eight four-bit slices, islands in d_cosim at the shortest turnaround

.include $ROOT/spice/tl_dec.spice
.include $ROOT/spice/tl_tx32.spice
.include $ROOT/spice/tl_rx32.spice
.include $ROOT/bench/route.spice

* the run stops when island a flags the end; tstop only caps a hung bus
.param tstop = {400n + (1 - fast) * 500n}
.param assist = 1

* supplies
* The rails of bench/link.spice: each island's supply and ground reach the bus through 2 ohm
* shunted by 1 nH, and the acknowledge driver's last stage has its own pair. Drivers and loads
* have their own supplies on the ideal ground, so that idd holds the bus alone.
vvdd vdd_grid 0 {vdd}
rvdd vdd_grid vdd 2
lvdd vdd_grid vdd 1n
rvss_tx vss_tx vss 2
lvss_tx vss_tx vss 1n
vvrx vrx_grid 0 {vrx}
rvrx vrx_grid vrx 2
lvrx vrx_grid vrx 1n
rvss_rx vss_rx vss 2
lvss_rx vss_rx vss 1n
vvack vack_grid 0 {vrx}
rvack vack_grid vack 2
lvack vack_grid vack 1n
rvsack vsack vss 2
lvsack vsack vss 1n
vvss vss 0 0
vdrv vdrv 0 {vdd}
vdrx vdrx 0 {vrx}
vload vload 0 {vrx}
vltx vltx 0 {vdd}

* reference and range pins
iiref vdd iref dc 10u
rfast range_fast_s range_fast 1k
rslow range_slow_s range_slow 1k
vfast range_fast_s 0 {fast * vdd}
vslow range_slow_s 0 {(1 - fast) * vdd}

* assist pin
vassist assist_s 0 {assist * vdd}
xbassist assist assist_s vdrv vss sg13g2_buf_2

* islands
* delay, step cap and reltol as in bench/link.spice, which keep d_cosim free of time reversals
.model islands d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/bus32_islands.vvp"]
aislands [ack_d done_d dq31_d dq30_d dq29_d dq28_d dq27_d dq26_d dq25_d dq24_d dq23_d dq22_d dq21_d dq20_d dq19_d dq18_d dq17_d dq16_d dq15_d dq14_d dq13_d dq12_d dq11_d dq10_d dq9_d dq8_d dq7_d dq6_d dq5_d dq4_d dq3_d dq2_d dq1_d dq0_d]
+ [finished_d req_d rx_ack_d din31_d din30_d din29_d din28_d din27_d din26_d din25_d din24_d din23_d din22_d din21_d din20_d din19_d din18_d din17_d din16_d din15_d din14_d din13_d din12_d din11_d din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d] islands

* bridges
.model to_digital_tx adc_bridge(in_low={0.45 * vdd} in_high={0.55 * vdd} rise_delay=10p fall_delay=10p)
.model to_digital_rx adc_bridge(in_low={0.45 * vrx} in_high={0.55 * vrx} rise_delay=10p fall_delay=10p)
.model to_vdd dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=40p t_fall=40p input_load=1f)
.model to_vrx dac_bridge(out_low=0 out_high={vrx} out_undef={vrx / 2} t_rise=40p t_fall=40p input_load=1f)
aack_in [ack] [ack_d] to_digital_tx
arx_in [done dq31 dq30 dq29 dq28 dq27 dq26 dq25 dq24 dq23 dq22 dq21 dq20 dq19 dq18 dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [done_d dq31_d dq30_d dq29_d dq28_d dq27_d dq26_d dq25_d dq24_d dq23_d dq22_d dq21_d dq20_d dq19_d dq18_d dq17_d dq16_d dq15_d dq14_d dq13_d dq12_d dq11_d dq10_d dq9_d dq8_d dq7_d dq6_d dq5_d dq4_d dq3_d dq2_d dq1_d dq0_d] to_digital_rx
asend [req_d din31_d din30_d din29_d din28_d din27_d din26_d din25_d din24_d din23_d din22_d din21_d din20_d din19_d din18_d din17_d din16_d din15_d din14_d din13_d din12_d din11_d din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d]
+ [req_a din31_a din30_a din29_a din28_a din27_a din26_a din25_a din24_a din23_a din22_a din21_a din20_a din19_a din18_a din17_a din16_a din15_a din14_a din13_a din12_a din11_a din10_a din9_a din8_a din7_a din6_a din5_a din4_a din3_a din2_a din1_a din0_a] to_vdd
arx_ack [rx_ack_d] [rx_ack_a] to_vrx
afinished [finished_d] [finished] to_vrx

* kit drivers
xbreq reqin req_a vdrv vss sg13g2_buf_2
xbd0 din0 din0_a vdrv vss sg13g2_buf_2
xbd1 din1 din1_a vdrv vss sg13g2_buf_2
xbd2 din2 din2_a vdrv vss sg13g2_buf_2
xbd3 din3 din3_a vdrv vss sg13g2_buf_2
xbd4 din4 din4_a vdrv vss sg13g2_buf_2
xbd5 din5 din5_a vdrv vss sg13g2_buf_2
xbd6 din6 din6_a vdrv vss sg13g2_buf_2
xbd7 din7 din7_a vdrv vss sg13g2_buf_2
xbd8 din8 din8_a vdrv vss sg13g2_buf_2
xbd9 din9 din9_a vdrv vss sg13g2_buf_2
xbd10 din10 din10_a vdrv vss sg13g2_buf_2
xbd11 din11 din11_a vdrv vss sg13g2_buf_2
xbd12 din12 din12_a vdrv vss sg13g2_buf_2
xbd13 din13 din13_a vdrv vss sg13g2_buf_2
xbd14 din14 din14_a vdrv vss sg13g2_buf_2
xbd15 din15 din15_a vdrv vss sg13g2_buf_2
xbd16 din16 din16_a vdrv vss sg13g2_buf_2
xbd17 din17 din17_a vdrv vss sg13g2_buf_2
xbd18 din18 din18_a vdrv vss sg13g2_buf_2
xbd19 din19 din19_a vdrv vss sg13g2_buf_2
xbd20 din20 din20_a vdrv vss sg13g2_buf_2
xbd21 din21 din21_a vdrv vss sg13g2_buf_2
xbd22 din22 din22_a vdrv vss sg13g2_buf_2
xbd23 din23 din23_a vdrv vss sg13g2_buf_2
xbd24 din24 din24_a vdrv vss sg13g2_buf_2
xbd25 din25 din25_a vdrv vss sg13g2_buf_2
xbd26 din26 din26_a vdrv vss sg13g2_buf_2
xbd27 din27 din27_a vdrv vss sg13g2_buf_2
xbd28 din28 din28_a vdrv vss sg13g2_buf_2
xbd29 din29 din29_a vdrv vss sg13g2_buf_2
xbd30 din30 din30_a vdrv vss sg13g2_buf_2
xbd31 din31 din31_a vdrv vss sg13g2_buf_2
xback rx_ack rx_ack_a vdrx vss sg13g2_buf_2

* transmitter
xtx iref range_fast range_slow assist reqin
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 din16 din17 din18 din19 din20 din21 din22 din23 din24 din25 din26 din27 din28 din29 din30 din31
+ ack w0_tx w1_tx w2_tx w3_tx w4_tx w5_tx w6_tx w7_tx w8_tx w9_tx w10_tx w11_tx w12_tx w13_tx w14_tx w15_tx w16_tx w17_tx w18_tx w19_tx w20_tx w21_tx w22_tx w23_tx w24_tx w25_tx w26_tx w27_tx w28_tx w29_tx w30_tx w31_tx wbias_tx wack vdd vss_tx tl_tx32

* routes
* Every route is 5 mm and shares a grounded shield with one neighbour, the bias line with bit 0
* and the acknowledge route with bit 31, with the residual coupling of tl_route_pair.
xrb wbias_tx wbias w0_tx w0 vss tl_route_pair len=5
xr1 w1_tx w1 w2_tx w2 vss tl_route_pair len=5
xr3 w3_tx w3 w4_tx w4 vss tl_route_pair len=5
xr5 w5_tx w5 w6_tx w6 vss tl_route_pair len=5
xr7 w7_tx w7 w8_tx w8 vss tl_route_pair len=5
xr9 w9_tx w9 w10_tx w10 vss tl_route_pair len=5
xr11 w11_tx w11 w12_tx w12 vss tl_route_pair len=5
xr13 w13_tx w13 w14_tx w14 vss tl_route_pair len=5
xr15 w15_tx w15 w16_tx w16 vss tl_route_pair len=5
xr17 w17_tx w17 w18_tx w18 vss tl_route_pair len=5
xr19 w19_tx w19 w20_tx w20 vss tl_route_pair len=5
xr21 w21_tx w21 w22_tx w22 vss tl_route_pair len=5
xr23 w23_tx w23 w24_tx w24 vss tl_route_pair len=5
xr25 w25_tx w25 w26_tx w26 vss tl_route_pair len=5
xr27 w27_tx w27 w28_tx w28 vss tl_route_pair len=5
xr29 w29_tx w29 w30_tx w30 vss tl_route_pair len=5
xra w31_tx w31 wack_rx wack vss tl_route_pair len=5

* receiver
xrx w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 wbias
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 dq16 dq17 dq18 dq19 dq20 dq21 dq22 dq23 dq24 dq25 dq26 dq27 dq28 dq29 dq30 dq31
+ done rx_ack wack_rx vrx vss_rx vack vsack tl_rx32

* kit loads
xlack lack ack vltx vss sg13g2_inv_1
xld0 ld0 dq0 vload vss sg13g2_inv_1
xld1 ld1 dq1 vload vss sg13g2_inv_1
xld2 ld2 dq2 vload vss sg13g2_inv_1
xld3 ld3 dq3 vload vss sg13g2_inv_1
xld4 ld4 dq4 vload vss sg13g2_inv_1
xld5 ld5 dq5 vload vss sg13g2_inv_1
xld6 ld6 dq6 vload vss sg13g2_inv_1
xld7 ld7 dq7 vload vss sg13g2_inv_1
xld8 ld8 dq8 vload vss sg13g2_inv_1
xld9 ld9 dq9 vload vss sg13g2_inv_1
xld10 ld10 dq10 vload vss sg13g2_inv_1
xld11 ld11 dq11 vload vss sg13g2_inv_1
xld12 ld12 dq12 vload vss sg13g2_inv_1
xld13 ld13 dq13 vload vss sg13g2_inv_1
xld14 ld14 dq14 vload vss sg13g2_inv_1
xld15 ld15 dq15 vload vss sg13g2_inv_1
xld16 ld16 dq16 vload vss sg13g2_inv_1
xld17 ld17 dq17 vload vss sg13g2_inv_1
xld18 ld18 dq18 vload vss sg13g2_inv_1
xld19 ld19 dq19 vload vss sg13g2_inv_1
xld20 ld20 dq20 vload vss sg13g2_inv_1
xld21 ld21 dq21 vload vss sg13g2_inv_1
xld22 ld22 dq22 vload vss sg13g2_inv_1
xld23 ld23 dq23 vload vss sg13g2_inv_1
xld24 ld24 dq24 vload vss sg13g2_inv_1
xld25 ld25 dq25 vload vss sg13g2_inv_1
xld26 ld26 dq26 vload vss sg13g2_inv_1
xld27 ld27 dq27 vload vss sg13g2_inv_1
xld28 ld28 dq28 vload vss sg13g2_inv_1
xld29 ld29 dq29 vload vss sg13g2_inv_1
xld30 ld30 dq30 vload vss sg13g2_inv_1
xld31 ld31 dq31 vload vss sg13g2_inv_1
xldn ldn done vload vss sg13g2_inv_1

.option method=gear
.save v(vdd) v(vrx) v(reqin) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(din8)
+ v(din9) v(din10) v(din11) v(din12) v(din13) v(din14) v(din15) v(din16) v(din17) v(din18) v(din19)
+ v(din20) v(din21) v(din22) v(din23) v(din24) v(din25) v(din26) v(din27) v(din28) v(din29) v(din30)
+ v(din31) v(xrx.req_out0) v(xrx.req_out1) v(xrx.req_out2) v(xrx.req_out3) v(xrx.req_out4)
+ v(xrx.req_out5) v(xrx.req_out6) v(xrx.req_out7) v(xrx.req_out8) v(xrx.req_out9) v(xrx.req_out10)
+ v(xrx.req_out11) v(xrx.req_out12) v(xrx.req_out13) v(xrx.req_out14) v(xrx.req_out15)
+ v(xrx.req_out16) v(xrx.req_out17) v(xrx.req_out18) v(xrx.req_out19) v(xrx.req_out20)
+ v(xrx.req_out21) v(xrx.req_out22) v(xrx.req_out23) v(xrx.req_out24) v(xrx.req_out25)
+ v(xrx.req_out26) v(xrx.req_out27) v(xrx.req_out28) v(xrx.req_out29) v(xrx.req_out30)
+ v(xrx.req_out31) v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7) v(dq8) v(dq9) v(dq10)
+ v(dq11) v(dq12) v(dq13) v(dq14) v(dq15) v(dq16) v(dq17) v(dq18) v(dq19) v(dq20) v(dq21) v(dq22)
+ v(dq23) v(dq24) v(dq25) v(dq26) v(dq27) v(dq28) v(dq29) v(dq30) v(dq31) v(done) v(ack) v(finished)
+ i(vvdd) i(vvrx) i(vvack)
.tran 20p {tstop} 0 100p

.control
set num_threads=1
* XSPICE cuts trtol to 1 once an A device is present; restore the analog default as the link does
set xtrtol=7
stop when v(finished) > 0.5
run
meas tran idd_tx avg i(vvdd)
meas tran idd_rx avg i(vvrx)
meas tran idd_ack avg i(vvack)
let idd_ma = -(idd_tx + idd_rx + idd_ack) * 1e3
let idd_vdd_ma = -idd_tx * 1e3
let idd_vrx_ma = -idd_rx * 1e3
let idd_vack_ma = -idd_ack * 1e3
print idd_ma idd_vdd_ma idd_vrx_ma idd_vack_ma
set wr_singlescale
set wr_vecnames
wrdata bus32.txt v(vdd) v(vrx) v(reqin) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7) v(din8) v(din9) v(din10) v(din11) v(din12) v(din13) v(din14) v(din15) v(din16) v(din17) v(din18) v(din19) v(din20) v(din21) v(din22) v(din23) v(din24) v(din25) v(din26) v(din27) v(din28) v(din29) v(din30) v(din31) v(xrx.req_out0) v(xrx.req_out1) v(xrx.req_out2) v(xrx.req_out3) v(xrx.req_out4) v(xrx.req_out5) v(xrx.req_out6) v(xrx.req_out7) v(xrx.req_out8) v(xrx.req_out9) v(xrx.req_out10) v(xrx.req_out11) v(xrx.req_out12) v(xrx.req_out13) v(xrx.req_out14) v(xrx.req_out15) v(xrx.req_out16) v(xrx.req_out17) v(xrx.req_out18) v(xrx.req_out19) v(xrx.req_out20) v(xrx.req_out21) v(xrx.req_out22) v(xrx.req_out23) v(xrx.req_out24) v(xrx.req_out25) v(xrx.req_out26) v(xrx.req_out27) v(xrx.req_out28) v(xrx.req_out29) v(xrx.req_out30) v(xrx.req_out31) v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7) v(dq8) v(dq9) v(dq10) v(dq11) v(dq12) v(dq13) v(dq14) v(dq15) v(dq16) v(dq17) v(dq18) v(dq19) v(dq20) v(dq21) v(dq22) v(dq23) v(dq24) v(dq25) v(dq26) v(dq27) v(dq28) v(dq29) v(dq30) v(dq31) v(done)
.endc
.end
