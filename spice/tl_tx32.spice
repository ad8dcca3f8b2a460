.subckt tl_tx32 iref range_fast range_slow assist req_in data_in0 data_in1 data_in2 data_in3 data_in4 data_in5 data_in6 data_in7 data_in8 data_in9 data_in10 data_in11 data_in12 data_in13 data_in14 data_in15 data_in16 data_in17 data_in18 data_in19 data_in20 data_in21 data_in22 data_in23 data_in24 data_in25 data_in26 data_in27 data_in28 data_in29 data_in30 data_in31
+ ack w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 wbias wack vdd vss
xbias iref range_fast range_slow vbp wbias vdd vss tl_bias

* slice 0
xenc0 vbp req_in data_in0 w0 vdd vss tl_enc
xenc1 vbp req_in data_in1 w1 vdd vss tl_enc
xenc2 vbp req_in data_in2 w2 vdd vss tl_enc
xenc3 vbp req_in data_in3 w3 vdd vss tl_enc
xassist0 vbp assist req_in data_in0 w0 vdd vss tl_assist
xassist1 vbp assist req_in data_in1 w1 vdd vss tl_assist
xassist2 vbp assist req_in data_in2 w2 vdd vss tl_assist
xassist3 vbp assist req_in data_in3 w3 vdd vss tl_assist

* slice 1
xenc4 vbp req_in data_in4 w4 vdd vss tl_enc
xenc5 vbp req_in data_in5 w5 vdd vss tl_enc
xenc6 vbp req_in data_in6 w6 vdd vss tl_enc
xenc7 vbp req_in data_in7 w7 vdd vss tl_enc
xassist4 vbp assist req_in data_in4 w4 vdd vss tl_assist
xassist5 vbp assist req_in data_in5 w5 vdd vss tl_assist
xassist6 vbp assist req_in data_in6 w6 vdd vss tl_assist
xassist7 vbp assist req_in data_in7 w7 vdd vss tl_assist

* slice 2
xenc8 vbp req_in data_in8 w8 vdd vss tl_enc
xenc9 vbp req_in data_in9 w9 vdd vss tl_enc
xenc10 vbp req_in data_in10 w10 vdd vss tl_enc
xenc11 vbp req_in data_in11 w11 vdd vss tl_enc
xassist8 vbp assist req_in data_in8 w8 vdd vss tl_assist
xassist9 vbp assist req_in data_in9 w9 vdd vss tl_assist
xassist10 vbp assist req_in data_in10 w10 vdd vss tl_assist
xassist11 vbp assist req_in data_in11 w11 vdd vss tl_assist

* slice 3
xenc12 vbp req_in data_in12 w12 vdd vss tl_enc
xenc13 vbp req_in data_in13 w13 vdd vss tl_enc
xenc14 vbp req_in data_in14 w14 vdd vss tl_enc
xenc15 vbp req_in data_in15 w15 vdd vss tl_enc
xassist12 vbp assist req_in data_in12 w12 vdd vss tl_assist
xassist13 vbp assist req_in data_in13 w13 vdd vss tl_assist
xassist14 vbp assist req_in data_in14 w14 vdd vss tl_assist
xassist15 vbp assist req_in data_in15 w15 vdd vss tl_assist

* slice 4
xenc16 vbp req_in data_in16 w16 vdd vss tl_enc
xenc17 vbp req_in data_in17 w17 vdd vss tl_enc
xenc18 vbp req_in data_in18 w18 vdd vss tl_enc
xenc19 vbp req_in data_in19 w19 vdd vss tl_enc
xassist16 vbp assist req_in data_in16 w16 vdd vss tl_assist
xassist17 vbp assist req_in data_in17 w17 vdd vss tl_assist
xassist18 vbp assist req_in data_in18 w18 vdd vss tl_assist
xassist19 vbp assist req_in data_in19 w19 vdd vss tl_assist

* slice 5
xenc20 vbp req_in data_in20 w20 vdd vss tl_enc
xenc21 vbp req_in data_in21 w21 vdd vss tl_enc
xenc22 vbp req_in data_in22 w22 vdd vss tl_enc
xenc23 vbp req_in data_in23 w23 vdd vss tl_enc
xassist20 vbp assist req_in data_in20 w20 vdd vss tl_assist
xassist21 vbp assist req_in data_in21 w21 vdd vss tl_assist
xassist22 vbp assist req_in data_in22 w22 vdd vss tl_assist
xassist23 vbp assist req_in data_in23 w23 vdd vss tl_assist

* slice 6
xenc24 vbp req_in data_in24 w24 vdd vss tl_enc
xenc25 vbp req_in data_in25 w25 vdd vss tl_enc
xenc26 vbp req_in data_in26 w26 vdd vss tl_enc
xenc27 vbp req_in data_in27 w27 vdd vss tl_enc
xassist24 vbp assist req_in data_in24 w24 vdd vss tl_assist
xassist25 vbp assist req_in data_in25 w25 vdd vss tl_assist
xassist26 vbp assist req_in data_in26 w26 vdd vss tl_assist
xassist27 vbp assist req_in data_in27 w27 vdd vss tl_assist

* slice 7
xenc28 vbp req_in data_in28 w28 vdd vss tl_enc
xenc29 vbp req_in data_in29 w29 vdd vss tl_enc
xenc30 vbp req_in data_in30 w30 vdd vss tl_enc
xenc31 vbp req_in data_in31 w31 vdd vss tl_enc
xassist28 vbp assist req_in data_in28 w28 vdd vss tl_assist
xassist29 vbp assist req_in data_in29 w29 vdd vss tl_assist
xassist30 vbp assist req_in data_in30 w30 vdd vss tl_assist
xassist31 vbp assist req_in data_in31 w31 vdd vss tl_assist

xackrx wack ack vdd vss tl_ackrx

* wiring estimate
* req_in, assist and vbp run past the eight slices, about 0.75 mm of metal2 at 0.2 fF/um
creq req_in vss 150f
cassist assist vss 150f
cvbp vbp vss 150f
.ends
