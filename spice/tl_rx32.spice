.subckt tl_rx32 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 wbias
+ data_out0 data_out1 data_out2 data_out3 data_out4 data_out5 data_out6 data_out7 data_out8 data_out9 data_out10 data_out11 data_out12 data_out13 data_out14 data_out15 data_out16 data_out17 data_out18 data_out19 data_out20 data_out21 data_out22 data_out23 data_out24 data_out25 data_out26 data_out27 data_out28 data_out29 data_out30 data_out31
+ done rx_ack wack vrx vss vack vsack

* bias line end
* Eight tl_rxbias on the one line would split its 0.5I eight ways, and one tl_rxbias has legs for
* four decoders only, so either leaves the thresholds near an eighth of their place. One tl_rxbias
* takes the line as in tl_rx, and two of its legs feed the reference diodes of two tl_dmir arrays,
* whose 0.5I and 1.5I sources hand the line current on to one and to three slices' own tl_rxbias.
* The decoder inputs of those two arrays are grounded, and the line block's other two legs have
* their drains grounded, so they draw nothing.
xline wbias fan_ref0 fan_ref1 vss vss line_vcn line_vcp line_vcla line_vclb line_hold vrx vss tl_rxbias
xfan0 vss fan_ref0 vss vss line0 line123 vrx vss tl_dmir
xfan1 vss fan_ref1 vss vss line4 line567 vrx vss tl_dmir

* slice 0
xbias0 line0 ref0 ref1 ref2 ref3 vcn0 vcp0 vcla0 vclb0 hold0 vrx vss tl_rxbias
xdec0 w0 ref0 vcn0 vcp0 vcla0 vclb0 hold0 req_out0 data_out0 vrx vss tl_dec
xdec1 w1 ref1 vcn0 vcp0 vcla0 vclb0 hold0 req_out1 data_out1 vrx vss tl_dec
xdec2 w2 ref2 vcn0 vcp0 vcla0 vclb0 hold0 req_out2 data_out2 vrx vss tl_dec
xdec3 w3 ref3 vcn0 vcp0 vcla0 vclb0 hold0 req_out3 data_out3 vrx vss tl_dec

* slice 1
xbias1 line123 ref4 ref5 ref6 ref7 vcn1 vcp1 vcla1 vclb1 hold1 vrx vss tl_rxbias
xdec4 w4 ref4 vcn1 vcp1 vcla1 vclb1 hold1 req_out4 data_out4 vrx vss tl_dec
xdec5 w5 ref5 vcn1 vcp1 vcla1 vclb1 hold1 req_out5 data_out5 vrx vss tl_dec
xdec6 w6 ref6 vcn1 vcp1 vcla1 vclb1 hold1 req_out6 data_out6 vrx vss tl_dec
xdec7 w7 ref7 vcn1 vcp1 vcla1 vclb1 hold1 req_out7 data_out7 vrx vss tl_dec

* slice 2
xbias2 line123 ref8 ref9 ref10 ref11 vcn2 vcp2 vcla2 vclb2 hold2 vrx vss tl_rxbias
xdec8 w8 ref8 vcn2 vcp2 vcla2 vclb2 hold2 req_out8 data_out8 vrx vss tl_dec
xdec9 w9 ref9 vcn2 vcp2 vcla2 vclb2 hold2 req_out9 data_out9 vrx vss tl_dec
xdec10 w10 ref10 vcn2 vcp2 vcla2 vclb2 hold2 req_out10 data_out10 vrx vss tl_dec
xdec11 w11 ref11 vcn2 vcp2 vcla2 vclb2 hold2 req_out11 data_out11 vrx vss tl_dec

* slice 3
xbias3 line123 ref12 ref13 ref14 ref15 vcn3 vcp3 vcla3 vclb3 hold3 vrx vss tl_rxbias
xdec12 w12 ref12 vcn3 vcp3 vcla3 vclb3 hold3 req_out12 data_out12 vrx vss tl_dec
xdec13 w13 ref13 vcn3 vcp3 vcla3 vclb3 hold3 req_out13 data_out13 vrx vss tl_dec
xdec14 w14 ref14 vcn3 vcp3 vcla3 vclb3 hold3 req_out14 data_out14 vrx vss tl_dec
xdec15 w15 ref15 vcn3 vcp3 vcla3 vclb3 hold3 req_out15 data_out15 vrx vss tl_dec

* slice 4
xbias4 line4 ref16 ref17 ref18 ref19 vcn4 vcp4 vcla4 vclb4 hold4 vrx vss tl_rxbias
xdec16 w16 ref16 vcn4 vcp4 vcla4 vclb4 hold4 req_out16 data_out16 vrx vss tl_dec
xdec17 w17 ref17 vcn4 vcp4 vcla4 vclb4 hold4 req_out17 data_out17 vrx vss tl_dec
xdec18 w18 ref18 vcn4 vcp4 vcla4 vclb4 hold4 req_out18 data_out18 vrx vss tl_dec
xdec19 w19 ref19 vcn4 vcp4 vcla4 vclb4 hold4 req_out19 data_out19 vrx vss tl_dec

* slice 5
xbias5 line567 ref20 ref21 ref22 ref23 vcn5 vcp5 vcla5 vclb5 hold5 vrx vss tl_rxbias
xdec20 w20 ref20 vcn5 vcp5 vcla5 vclb5 hold5 req_out20 data_out20 vrx vss tl_dec
xdec21 w21 ref21 vcn5 vcp5 vcla5 vclb5 hold5 req_out21 data_out21 vrx vss tl_dec
xdec22 w22 ref22 vcn5 vcp5 vcla5 vclb5 hold5 req_out22 data_out22 vrx vss tl_dec
xdec23 w23 ref23 vcn5 vcp5 vcla5 vclb5 hold5 req_out23 data_out23 vrx vss tl_dec

* slice 6
xbias6 line567 ref24 ref25 ref26 ref27 vcn6 vcp6 vcla6 vclb6 hold6 vrx vss tl_rxbias
xdec24 w24 ref24 vcn6 vcp6 vcla6 vclb6 hold6 req_out24 data_out24 vrx vss tl_dec
xdec25 w25 ref25 vcn6 vcp6 vcla6 vclb6 hold6 req_out25 data_out25 vrx vss tl_dec
xdec26 w26 ref26 vcn6 vcp6 vcla6 vclb6 hold6 req_out26 data_out26 vrx vss tl_dec
xdec27 w27 ref27 vcn6 vcp6 vcla6 vclb6 hold6 req_out27 data_out27 vrx vss tl_dec

* slice 7
xbias7 line567 ref28 ref29 ref30 ref31 vcn7 vcp7 vcla7 vclb7 hold7 vrx vss tl_rxbias
xdec28 w28 ref28 vcn7 vcp7 vcla7 vclb7 hold7 req_out28 data_out28 vrx vss tl_dec
xdec29 w29 ref29 vcn7 vcp7 vcla7 vclb7 hold7 req_out29 data_out29 vrx vss tl_dec
xdec30 w30 ref30 vcn7 vcp7 vcla7 vclb7 hold7 req_out30 data_out30 vrx vss tl_dec
xdec31 w31 ref31 vcn7 vcp7 vcla7 vclb7 hold7 req_out31 data_out31 vrx vss tl_dec

* completion tree
* req_out stays inside the macro, because done carries the word's validity to island b.
xcpair0 req_out0 req_out1 pair0 vrx vss tl_c2
xcpair1 req_out2 req_out3 pair1 vrx vss tl_c2
xcpair2 req_out4 req_out5 pair2 vrx vss tl_c2
xcpair3 req_out6 req_out7 pair3 vrx vss tl_c2
xcpair4 req_out8 req_out9 pair4 vrx vss tl_c2
xcpair5 req_out10 req_out11 pair5 vrx vss tl_c2
xcpair6 req_out12 req_out13 pair6 vrx vss tl_c2
xcpair7 req_out14 req_out15 pair7 vrx vss tl_c2
xcpair8 req_out16 req_out17 pair8 vrx vss tl_c2
xcpair9 req_out18 req_out19 pair9 vrx vss tl_c2
xcpair10 req_out20 req_out21 pair10 vrx vss tl_c2
xcpair11 req_out22 req_out23 pair11 vrx vss tl_c2
xcpair12 req_out24 req_out25 pair12 vrx vss tl_c2
xcpair13 req_out26 req_out27 pair13 vrx vss tl_c2
xcpair14 req_out28 req_out29 pair14 vrx vss tl_c2
xcpair15 req_out30 req_out31 pair15 vrx vss tl_c2
xcslice0 pair0 pair1 slice0 vrx vss tl_c2
xcslice1 pair2 pair3 slice1 vrx vss tl_c2
xcslice2 pair4 pair5 slice2 vrx vss tl_c2
xcslice3 pair6 pair7 slice3 vrx vss tl_c2
xcslice4 pair8 pair9 slice4 vrx vss tl_c2
xcslice5 pair10 pair11 slice5 vrx vss tl_c2
xcslice6 pair12 pair13 slice6 vrx vss tl_c2
xcslice7 pair14 pair15 slice7 vrx vss tl_c2
xcoctet0 slice0 slice1 octet0 vrx vss tl_c2
xcoctet1 slice2 slice3 octet1 vrx vss tl_c2
xcoctet2 slice4 slice5 octet2 vrx vss tl_c2
xcoctet3 slice6 slice7 octet3 vrx vss tl_c2
xchalf0 octet0 octet1 half0 vrx vss tl_c2
xchalf1 octet2 octet3 half1 vrx vss tl_c2
xcdone half0 half1 done vrx vss tl_c2

* acknowledge
xcack done rx_ack ackc vrx vss tl_c2
xdrive ackc wack vrx vss vack vsack tl_ackdrv

* wiring estimate
* tree nets that join two, four and eight slices, about 100 um a slice of metal2 at 0.2 fF/um
cslice0 slice0 vss 20f
cslice1 slice1 vss 20f
cslice2 slice2 vss 20f
cslice3 slice3 vss 20f
cslice4 slice4 vss 20f
cslice5 slice5 vss 20f
cslice6 slice6 vss 20f
cslice7 slice7 vss 20f
coctet0 octet0 vss 40f
coctet1 octet1 vss 40f
coctet2 octet2 vss 40f
coctet3 octet3 vss 40f
chalf0 half0 vss 80f
chalf1 half1 vss 80f
.ends
