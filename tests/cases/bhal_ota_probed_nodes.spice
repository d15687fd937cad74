* bhal_ota with its pins over two lines, X and the mirror diode nodes in lower case
.subckt bhal_bias VDD VSS IREF
.ends
.subckt bhal_ota VDD VSS INP INN OUT
+ VBP VBPC VBNC VCTL
X6 d1 inp sp sp sky130_fd_pr__pfet_01v8_lvt w=12 l=4.8
X7 d2 inn sn sn sky130_fd_pr__pfet_01v8_lvt w=12 l=4.8
X8 pd p1 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20
X9 x xl1_gb sp x sky130_fd_pr__pfet_01v8_lvt w=1 l=5
.ends bhal_ota
