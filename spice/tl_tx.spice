.subckt tl_tx iref range_fast range_slow req_in data_in0 data_in1 data_in2 data_in3 ack w0 w1 w2 w3 wbias wack vdd vss
xbias iref range_fast range_slow vbp wbias vdd vss tl_bias

* encoders
xenc0 vbp req_in data_in0 w0 vdd vss tl_enc
xenc1 vbp req_in data_in1 w1 vdd vss tl_enc
xenc2 vbp req_in data_in2 w2 vdd vss tl_enc
xenc3 vbp req_in data_in3 w3 vdd vss tl_enc

xackrx wack ack vdd vss tl_ackrx
.ends
