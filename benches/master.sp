* bhal lock master clocked bench

* -----------------------------------------------------------------------------
* master.sp  three clocked measurements of the lock master at code 7
* -----------------------------------------------------------------------------

* Run from benches/ with plain ngspice after make netlists. The filter's own
* bias blocks feed the master at code 7. HOLD, FLIP and STROBE come from
* pulse sources through the kit's inverters, and COMP drives one.

.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/bhal_bias.spice
.include ../build/netlist/bhal_replica.spice
.include ../build/netlist/bhal_master.spice

.option num_threads=1 reltol=1e-4
.param vdd=1.8 iref=270n t0=32u
.csparam vdd_run={vdd}

* =============================================================================
* Bias blocks at code 7
* =============================================================================

VDD   vdd   0    {vdd}
VCM   vcms  0    0.6
RCM   vcms  vcm  1k
VREF  vrefs 0    0.75
RREF  vrefs vref 1k
IREF  vdd   iref {iref}
VT3   trim3 0    0
VT2   trim2 0    {vdd}
VT1   trim1 0    {vdd}
VT0   trim0 0    {vdd}

XBIAS vdd 0 iref trim3 trim2 trim1 trim0 vbp vbpc vbnc vbn isr bhal_bias
XREP  vdd 0 vcm vref vbp vbn isr vctl bhal_replica

* =============================================================================
* Phases at 1 MHz
* =============================================================================

* HOLD falls at t0 (S = 32 periods before the first measurement), then each
* measurement is R = 4 periods of HOLD, 4 with FLIP low, 4 with FLIP high
* and one with STROBE high. The sources are inverted, as the kit's
* inverters restore them.
VHOLD  holds   0 pulse(0 {vdd} {t0} 2n 2n 9u 13u)
VFLIP  flips   0 pulse({vdd} 0 {t0+4u} 2n 2n 4u 13u)
VSTRB  strobes 0 pulse({vdd} 0 {t0+8u} 2n 2n 1u 13u)
XHOLD  holds   0 0 vdd vdd hold   sky130_fd_sc_hd__inv_1
XFLIP  flips   0 0 vdd vdd flip   sky130_fd_sc_hd__inv_1
XSTRB  strobes 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_1
XCOMP  comp    0 0 vdd vdd compn  sky130_fd_sc_hd__inv_1

* the master's own supply, for its power
VDDM  vddm  0    {vdd}
XM    vddm 0 vcm vref vbp vbpc vbnc vctl hold flip strobe comp bhal_master

* =============================================================================
* Measurements
* =============================================================================

* ratio_k is V_C (CMO against VCMR) 5 ns before the k-th strobe over the
* master's own dV; balance is ratio near 1. comp_k is COMP 50 ns before
* STROBE falls. The first measurement follows 32 held periods, the later
* ones follow the five periods after a strobe.

* The second measurement also checks the switches: the tap against half of
* the master's dV, V_C just after the release, V_C on both sides of the
* exchange (one must be the other's negative), the OTA's input difference
* in each half against -V_A and +V_A, and the span of OUT (CMO).
.control
let scales = vector(3)
let scales[0] = 0.98
let scales[1] = 1
let scales[2] = 1.02
let run = 0
while run < 3
  let scale = scales[run]
  let iref_run = 270e-9*scale
  alterparam iref = $&iref_run
  reset
  save v(xm.cmo) v(xm.vcmr) v(xm.vrefs) v(xm.vcms) v(xm.vtap) v(xm.inp) v(xm.inn) v(comp) i(vddm)
  tran 10n 72u
  let vc  = v(xm.cmo) - v(xm.vcmr)
  let dvl = v(xm.vrefs) - v(xm.vcms)
  meas tran vc_1  find vc  at=39.995u
  meas tran vc_2  find vc  at=52.995u
  meas tran vc_3  find vc  at=65.995u
  meas tran dv_1  find dvl at=39.995u
  meas tran cmo_3 find v(xm.cmo) at=65.995u
  meas tran comp_1 find v(comp) at=40.95u
  meas tran comp_2 find v(comp) at=53.95u
  meas tran comp_3 find v(comp) at=66.95u
  meas tran ivdd avg i(vddm) from=45u to=58u
  let tap = (v(xm.vtap) - v(xm.vcms))/(v(xm.vrefs) - v(xm.vcms))
  let vin = v(xm.inp) - v(xm.inn)
  meas tran tap_2 find tap at=44.9u
  meas tran release_2 find vc at=45.01u
  meas tran before_2 find vc at=48.995u
  meas tran after_2 find vc at=49.02u
  meas tran vin_half1 find vin at=47u
  meas tran vin_half2 find vin at=51u
  meas tran out_low min v(xm.cmo) from=45u to=49u
  meas tran out_high max v(xm.cmo) from=49.1u to=53u
  let ratio_1 = vc_1/dv_1
  let ratio_2 = vc_2/dv_1
  let ratio_3 = vc_3/dv_1
  let decision_1 = comp_1 gt 0.9
  let decision_2 = comp_2 gt 0.9
  let decision_3 = comp_3 gt 0.9
  let power_uw = -ivdd*vdd_run*1e6
  let tap_error_pct = (2*tap_2 - 1)*100
  let release_mv = release_2*1e3
  let exchange_mv = (before_2 + after_2)*1e3
  let vin_half1_mv = vin_half1*1e3
  let vin_half2_mv = vin_half2*1e3
  echo iref scale $&scale
  print ratio_1 ratio_2 ratio_3 decision_1 decision_2 decision_3 cmo_3 dv_1 power_uw
  print tap_error_pct release_mv exchange_mv vin_half1_mv vin_half2_mv out_low out_high
  let run = run + 1
end

* Static share of the comparator from its bias sources at the last run
op
let comp_static_uw = (abs(@m.xm.xa1t.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xm.xa2p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xm.xa3p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xm.xiop.msky130_fd_pr__pfet_01v8[id]))*vdd_run*1e6
print comp_static_uw

* One measurement alone (R + 2M + 1 = 13 periods from the operating point)
* at the time step the lock run uses, for the CPU time a measurement costs
alterparam iref = 270e-9
alterparam t0 = 4u
reset
save v(comp)
tran 50n 13u
rusage trantime
rusage tranpoints
.endc
.end
