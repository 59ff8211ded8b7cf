.subckt ap_comparator a
.ends
