.subckt tl_tx iref range_fast range_slow assist req_in data_in0 data_in1 data_in2 data_in3 ack w0 w1 w2 w3 wbias wack vdd vss
xbias iref range_fast range_slow vbp wbias vdd vss tl_bias

* encoders
xenc0 vbp req_in data_in0 w0 vdd vss tl_enc
xenc1 vbp req_in data_in1 w1 vdd vss tl_enc
xenc2 vbp req_in data_in2 w2 vdd vss tl_enc
xenc3 vbp req_in data_in3 w3 vdd vss tl_enc

* charge assists
xassist0 vbp assist req_in data_in0 w0 vdd vss tl_assist
xassist1 vbp assist req_in data_in1 w1 vdd vss tl_assist
xassist2 vbp assist req_in data_in2 w2 vdd vss tl_assist
xassist3 vbp assist req_in data_in3 w3 vdd vss tl_assist

xackrx wack ack vdd vss tl_ackrx
.ends
