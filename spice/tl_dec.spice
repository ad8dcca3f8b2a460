.subckt tl_dec w ref req_out data_out vrx vss
xmir w ref a b vrx vss tl_dmir
xrest a b req_out data_out vrx vss tl_drest
.ends
