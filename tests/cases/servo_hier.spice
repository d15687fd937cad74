* servo_hier.spice  a hierarchical top, replica and servo, as xschem writes them
* Written for tests/test_loop.py, with the sizes of the drawn servo and one
* continuation line.
.subckt bhal VDD VSS IN OUT VCM VREF IREF TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBNC VCTL
XREP VDD VSS VCM VREF VBP VBN ISR VCTL bhal_replica
XOTA1 VDD VSS INF OUT N1 VBP VBPC VBNC VCTL bhal_ota
.ends

.subckt bhal_replica VDD VSS VCM VREF VBP VBN ISR VCTL
XS VDD VSS FP FN VCTL VBP bhal_servo
XCC VCTL VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends

.subckt bhal_servo VDD VSS INP INN OUT VBP
XTS TS VBP VDD VDD sky130_fd_pr__pfet_01v8 L=14 W=3.5 nf=1
XM1 D1 INP TS TS sky130_fd_pr__pfet_01v8_lvt L=4.8 W=24 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XM2 OUT INN TS TS sky130_fd_pr__pfet_01v8_lvt L=4.8 W=24 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XN1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=16 nf=1
XN2 OUT D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=16 nf=1
.ends

.subckt bhal_ota VDD VSS INP INN OUT VBP VBPC VBNC VCTL
XNA GA VCTL VSS VSS sky130_fd_pr__nfet_01v8_lvt L=5 W=2 nf=1
.ends
