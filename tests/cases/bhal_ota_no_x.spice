* bhal_ota without the loads' common node, the loads tied source to source
.subckt bhal_ota VDD VSS INP INN OUT VBP VBPC VBNC VCTL
XL1 SP SN VCTL VDD VSS bhal_load
XM1 D1 INP SP SP sky130_fd_pr__pfet_01v8_lvt L=4.8 W=48 nf=4
XM2 D2 INN SN SN sky130_fd_pr__pfet_01v8_lvt L=4.8 W=48 nf=4
.ends
