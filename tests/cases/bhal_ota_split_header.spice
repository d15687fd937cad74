* bhal_ota with its pins over two lines and X in lower case
.subckt bhal_bias VDD VSS IREF
.ends
.subckt bhal_ota VDD VSS INP INN OUT
+ VBP VBPC VBNC VCTL
X6 x VSS sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X9 x xl1_gb sp x sky130_fd_pr__pfet_01v8_lvt w=1 l=5
.ends bhal_ota
