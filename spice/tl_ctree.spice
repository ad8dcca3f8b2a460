.subckt tl_ctree r0 r1 r2 r3 rx_ack done ackc vrx vss
xlow r0 r1 pair_low vrx vss tl_c2
xhigh r2 r3 pair_high vrx vss tl_c2
xdone pair_low pair_high done vrx vss tl_c2
xack done rx_ack ackc vrx vss tl_c2
.ends
