* -----------------------------------------------------------------------------
* bhal_locked.spice  filter with f0 locked to the bench clock
* -----------------------------------------------------------------------------

* =============================================================================
* Analog part: filter, fine step and master on shared bias lines
* =============================================================================

* CODE7..CODE4 are the filter's trim pins and CODE3..CODE0 the fine step, at
* CMOS levels
.subckt bhal_locked_core VDD VSS IN OUT VCM VREF IREF CODE7 CODE6 CODE5 CODE4
+ CODE3 CODE2 CODE1 CODE0 HOLD FLIP STROBE COMP
XFILT VDD VSS IN OUT VCM VREF ITUNE CODE7 CODE6 CODE5 CODE4 VBP VBPC VBNC VCTL bhal
XTUNE VDD VSS IREF ITUNE CODE3 CODE2 CODE1 CODE0 bhal_tune
XMAST VDD VSS VCM VREF VBP VBPC VBNC VCTL HOLD FLIP STROBE COMP bhal_master
.ends

* =============================================================================
* Whole locked filter
* =============================================================================

* The controller is reached through d_cosim until it is hardened. Its
* image bhal_lock_cosim (rtl/bhal_lock_cosim.sv and rtl/bhal_lock.sv,
* compiled by iverilog -g2012) must lie in the simulator's working folder.
* Every logic pin passes two of the kit's inverters at transistor level,
* so the analog side sees real edges and loads.
.subckt bhal_locked VDD VSS IN OUT VCM VREF IREF TRIM3 TRIM2 TRIM1 TRIM0
+ CLK RSTN LOCK LOCKED
XCORE VDD VSS IN OUT VCM VREF IREF CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1
+ CODE0 HOLD FLIP STROBE COMP bhal_locked_core

* input buffers
XICLK_0  CLK     VSS VSS VDD VDD CLK_N   sky130_fd_sc_hd__inv_1
XICLK_1  CLK_N   VSS VSS VDD VDD CLK_B   sky130_fd_sc_hd__inv_2
XIRST_0  RSTN    VSS VSS VDD VDD RSTN_N  sky130_fd_sc_hd__inv_1
XIRST_1  RSTN_N  VSS VSS VDD VDD RSTN_B  sky130_fd_sc_hd__inv_1
XILCK_0  LOCK    VSS VSS VDD VDD LOCK_N  sky130_fd_sc_hd__inv_1
XILCK_1  LOCK_N  VSS VSS VDD VDD LOCK_B  sky130_fd_sc_hd__inv_1
XITR3_0  TRIM3   VSS VSS VDD VDD TRIM3_N sky130_fd_sc_hd__inv_1
XITR3_1  TRIM3_N VSS VSS VDD VDD TRIM3_B sky130_fd_sc_hd__inv_1
XITR2_0  TRIM2   VSS VSS VDD VDD TRIM2_N sky130_fd_sc_hd__inv_1
XITR2_1  TRIM2_N VSS VSS VDD VDD TRIM2_B sky130_fd_sc_hd__inv_1
XITR1_0  TRIM1   VSS VSS VDD VDD TRIM1_N sky130_fd_sc_hd__inv_1
XITR1_1  TRIM1_N VSS VSS VDD VDD TRIM1_B sky130_fd_sc_hd__inv_1
XITR0_0  TRIM0   VSS VSS VDD VDD TRIM0_N sky130_fd_sc_hd__inv_1
XITR0_1  TRIM0_N VSS VSS VDD VDD TRIM0_B sky130_fd_sc_hd__inv_1
XICMP_0  COMP    VSS VSS VDD VDD COMP_N  sky130_fd_sc_hd__inv_1
XICMP_1  COMP_N  VSS VSS VDD VDD COMP_B  sky130_fd_sc_hd__inv_1

* controller
* A vector maps most significant bit first onto its node list.
AIN   [CLK_B RSTN_B LOCK_B TRIM3_B TRIM2_B TRIM1_B TRIM0_B COMP_B]
+     [DCLK DRSTN DLOCK DTRIM3 DTRIM2 DTRIM1 DTRIM0 DCOMP] bhal_adc
ALOCK [DCLK DRSTN DLOCK DTRIM3 DTRIM2 DTRIM1 DTRIM0 DCOMP]
+     [DCODE7 DCODE6 DCODE5 DCODE4 DCODE3 DCODE2 DCODE1 DCODE0 DHOLD DFLIP DSTROBE DLOCKED]
+     null bhal_lock_model
AOUT  [DCODE7 DCODE6 DCODE5 DCODE4 DCODE3 DCODE2 DCODE1 DCODE0 DHOLD DFLIP DSTROBE DLOCKED]
+     [LCODE7 LCODE6 LCODE5 LCODE4 LCODE3 LCODE2 LCODE1 LCODE0 LHOLD LFLIP LSTROBE LLOCKED]
+     bhal_dac

* Both thresholds sit at half VDD, because an input between two thresholds
* reads unknown and a clock edge through unknown is two rising edges to
* Verilog, 0 to x and x to 1.
.model bhal_adc  adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model bhal_dac  dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.model bhal_lock_model d_cosim(simulation="ivlng" sim_args=["bhal_lock_cosim"])

* output buffers
XOC7_0  LCODE7   VSS VSS VDD VDD CODE7_N   sky130_fd_sc_hd__inv_1
XOC7_1  CODE7_N  VSS VSS VDD VDD CODE7     sky130_fd_sc_hd__inv_1
XOC6_0  LCODE6   VSS VSS VDD VDD CODE6_N   sky130_fd_sc_hd__inv_1
XOC6_1  CODE6_N  VSS VSS VDD VDD CODE6     sky130_fd_sc_hd__inv_1
XOC5_0  LCODE5   VSS VSS VDD VDD CODE5_N   sky130_fd_sc_hd__inv_1
XOC5_1  CODE5_N  VSS VSS VDD VDD CODE5     sky130_fd_sc_hd__inv_1
XOC4_0  LCODE4   VSS VSS VDD VDD CODE4_N   sky130_fd_sc_hd__inv_1
XOC4_1  CODE4_N  VSS VSS VDD VDD CODE4     sky130_fd_sc_hd__inv_1
XOC3_0  LCODE3   VSS VSS VDD VDD CODE3_N   sky130_fd_sc_hd__inv_1
XOC3_1  CODE3_N  VSS VSS VDD VDD CODE3     sky130_fd_sc_hd__inv_1
XOC2_0  LCODE2   VSS VSS VDD VDD CODE2_N   sky130_fd_sc_hd__inv_1
XOC2_1  CODE2_N  VSS VSS VDD VDD CODE2     sky130_fd_sc_hd__inv_1
XOC1_0  LCODE1   VSS VSS VDD VDD CODE1_N   sky130_fd_sc_hd__inv_1
XOC1_1  CODE1_N  VSS VSS VDD VDD CODE1     sky130_fd_sc_hd__inv_1
XOC0_0  LCODE0   VSS VSS VDD VDD CODE0_N   sky130_fd_sc_hd__inv_1
XOC0_1  CODE0_N  VSS VSS VDD VDD CODE0     sky130_fd_sc_hd__inv_1
XOHD_0  LHOLD    VSS VSS VDD VDD HOLD_N    sky130_fd_sc_hd__inv_1
XOHD_1  HOLD_N   VSS VSS VDD VDD HOLD      sky130_fd_sc_hd__inv_1
XOFL_0  LFLIP    VSS VSS VDD VDD FLIP_N    sky130_fd_sc_hd__inv_1
XOFL_1  FLIP_N   VSS VSS VDD VDD FLIP      sky130_fd_sc_hd__inv_1
XOST_0  LSTROBE  VSS VSS VDD VDD STROBE_N  sky130_fd_sc_hd__inv_1
XOST_1  STROBE_N VSS VSS VDD VDD STROBE    sky130_fd_sc_hd__inv_1
XOLK_0  LLOCKED  VSS VSS VDD VDD LOCKED_N  sky130_fd_sc_hd__inv_1
XOLK_1  LOCKED_N VSS VSS VDD VDD LOCKED    sky130_fd_sc_hd__inv_2
.ends
