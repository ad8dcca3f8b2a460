.subckt tl_dec w ref vcn vcp vcla vclb hold req_out data_out vrx vss
xmir w ref ca cb pa pb vrx vss tl_dmir
xrest ca cb pa pb vcn vcp vcla vclb hold req_out data_out vrx vss tl_drest
.ends
