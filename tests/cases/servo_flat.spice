* servo_flat.spice  a flat extracted-style top with the servo's devices
* Written for tests/test_loop.py: the servo's tail, both input devices, its
* mirror, M2 in two fingers, N2, a shorted dummy on the tail, one load gate
* and the loop capacitor on VCTL, and a wiring capacitor.
.subckt bhal VDD VSS IN OUT VCM VREF IREF TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBNC VCTL
X1 xrep_xs_ts VBP VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=3.5 l=14
X2 xrep_xs_ts xrep_xs_ts xrep_xs_ts xrep_xs_ts sky130_fd_pr__pfet_01v8_lvt w=12 l=4.8
X3 xrep_xs_d1 xrep_fp xrep_xs_ts xrep_xs_ts sky130_fd_pr__pfet_01v8_lvt w=12 l=4.8
X4 xrep_xs_ts xrep_fn VCTL xrep_xs_ts sky130_fd_pr__pfet_01v8_lvt w=12 l=4.8
X5 VCTL xrep_fn xrep_xs_ts xrep_xs_ts sky130_fd_pr__pfet_01v8_lvt w=12 l=4.8
X6 xrep_xs_d1 xrep_xs_d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8
X7 VSS xrep_xs_d1 VCTL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8
X8 VSS VCTL xota1_xl2_ga VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=5
X9 VCTL VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C1 VCTL xrep_xs_d1 4.7e-15
.ends
