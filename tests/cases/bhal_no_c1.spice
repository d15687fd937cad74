* -----------------------------------------------------------------------------
* bhal_no_c1.spice  biquad case whose C1 array was left out
* -----------------------------------------------------------------------------

.subckt bhal VDD VSS IN OUT VCM VREF IREF TRIM3 TRIM2 TRIM1 TRIM0
XRIN  IN  INF VSS sky130_fd_pr__res_high_po_0p35 L=200 mult=1
XCIN  INF VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
XC2_00 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
.ends
