* -----------------------------------------------------------------------------
* bhal.spice  20 kHz gm-C biquad above the leaf cells
* -----------------------------------------------------------------------------

.subckt bhal VDD VSS IN OUT VCM VREF IREF TRIM3 TRIM2 TRIM1 TRIM0

* bias and replica servo
XBIAS VDD VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBNC VBN bhal_bias
XREP  VDD VSS VCM VREF VBP VBN VCTL bhal_replica

* integrators
XOTA1 VDD VSS IN OUT N1  VBP VBPC VBNC VCTL bhal_ota
XOTA2 VDD VSS N1 OUT OUT VBP VBPC VBNC VCTL bhal_ota

* C1, 27 units of 0.81 pF
* The mirror poles lift the dominant pair by about 8 percent, so C1 and C2 are
* drawn to about 22.4 pF and 11.5 pF node totals to centre code 7 at 20 kHz.
XC1_00 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_01 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_02 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_03 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_04 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_05 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_06 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_07 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_08 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_09 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_10 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_11 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_12 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_13 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_14 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_15 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_16 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_17 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_18 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_19 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_20 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_21 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_22 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_23 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_24 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_25 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC1_26 N1  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* C2, 13 units, with the 0.5 pF load at OUT
XC2_00 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC2_01 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC2_02 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC2_03 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC2_04 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC2_05 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC2_06 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC2_07 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC2_08 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC2_09 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC2_10 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC2_11 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XC2_12 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

.ends
