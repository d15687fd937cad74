* -----------------------------------------------------------------------------
* bhal.spice  20 kHz gm-C biquad above the leaf cells
* -----------------------------------------------------------------------------

.subckt bhal VDD VSS IN OUT VCM VREF IREF TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBNC VCTL

* VBP, VBPC, VBNC and VCTL are brought out for the lock's master, which
* takes the OTAs' own bias lines

* bias and replica servo
XBIAS VDD VSS IREF TRIM3 TRIM2 TRIM1 TRIM0 VBP VBPC VBNC VBN ISR bhal_bias
XREP  VDD VSS VCM VREF VBP VBN ISR VCTL bhal_replica

* ripple prefilter, pole near 120 kHz
* It carries the whole 1 MHz attenuation that a capacitor on the loads' node X
* once shared. That capacitor drew the input common level's current through
* the loads and modulated Gm, so X is left with its own parasitics.
XRIN   IN  INF VSS sky130_fd_pr__res_high_po_0p35 L=200 mult=1
XCIN_0 INF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XCIN_1 INF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XCIN_2 INF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XCIN_3 INF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XCIN_4 INF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XCIN_5 INF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XCIN_6 INF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XCIN_7 INF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* integrators
XOTA1 VDD VSS INF OUT N1  VBP VBPC VBNC VCTL bhal_ota
XOTA2 VDD VSS N1 OUT OUT VBP VBPC VBNC VCTL bhal_ota

* C1, 27 units of 0.81 pF
* The OTAs' excess phase raises f0 and Q above Gm / (2 pi sqrt(C1 C2)) and
* sqrt(C2 / C1), so the arrays are sized on the whole extracted filter,
* with Q near 0.72 at ff_hot, where the mirror poles lag most. The drawn
* array's top-plate wiring adds about 0.75 pF on N1 and 0.4 pF on OUT.
* The 16 um unit in C2 sets the ratio.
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

* C2, 10 units and one of 0.52 pF, with the 0.5 pF load at OUT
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
XC2_10 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1

* estimated wire loads of the array's top-plate wiring
* Taken from the whole extraction (design note 31). The drawn top carries
* this wiring itself, so scripts/netlist_top.py leaves these out of its LVS
* netlist, and a run on the extracted filter never sees them.
CW_N1   N1  VSS 0.75p
CW_OUT  OUT VSS 0.41p
CW_N1O  N1  OUT 0.11p

.ends
