.subckt tl_rx w0 w1 w2 w3 wbias req_out0 req_out1 req_out2 req_out3 data_out0 data_out1 data_out2 data_out3 done rx_ack wack vrx vss vack vsack
xbias wbias ref0 ref1 ref2 ref3 vcn vcp vcla vclb hold vrx vss tl_rxbias

xdec0 w0 ref0 vcn vcp vcla vclb hold req_out0 data_out0 vrx vss tl_dec
xdec1 w1 ref1 vcn vcp vcla vclb hold req_out1 data_out1 vrx vss tl_dec
xdec2 w2 ref2 vcn vcp vcla vclb hold req_out2 data_out2 vrx vss tl_dec
xdec3 w3 ref3 vcn vcp vcla vclb hold req_out3 data_out3 vrx vss tl_dec

xtree req_out0 req_out1 req_out2 req_out3 rx_ack done ackc vrx vss tl_ctree
xdrive ackc wack vrx vss vack vsack tl_ackdrv
.ends
