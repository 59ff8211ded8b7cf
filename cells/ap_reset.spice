.subckt ap_reset a
.ends
