.subckt ap_switch a
.ends
