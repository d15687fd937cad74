* bhal lock master Gm bench

* -----------------------------------------------------------------------------
* master_gm.sp  master OTA's large-signal Gm at +-V_A against small-signal
* -----------------------------------------------------------------------------

* Run from benches/ with plain ngspice after make netlists. The master OTA
* alone takes the filter's own bias lines at code 7, its inputs centred on
* VCM + V_A/2 as the divider tap and VCM leave them, OUT held at VCM. The
* large-signal Gm is the current step between the two input polarities over
* 2 V_A, so the OTA's offset current drops out, as in the measurement. A
* filter OTA on the same lines gives the master's Gm against the slaves'.

.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include ../build/netlist/bhal_bias.spice
.include ../build/netlist/bhal_replica.spice
.include ../build/netlist/bhal_ota.spice

.option num_threads=1 reltol=1e-6
.param vdd=1.8 va=0.075

* =============================================================================
* Bias blocks at code 7
* =============================================================================

VDD   vdd   0    {vdd}
VCM   vcms  0    0.6
RCM   vcms  vcm  1k
VREF  vrefs 0    0.75
RREF  vrefs vref 1k
IREF  vdd   iref 270n
VT3   trim3 0    0
VT2   trim2 0    {vdd}
VT1   trim1 0    {vdd}
VT0   trim0 0    {vdd}

XBIAS vdd 0 iref trim3 trim2 trim1 trim0 vbp vbpc vbnc vbn isr bhal_bias
XREP  vdd 0 vcm vref vbp vbn isr vctl bhal_replica

* =============================================================================
* Master OTA and one filter OTA
* =============================================================================

* VD sets the differential input; AC drives the same difference
VD    vdiff 0    dc 0 ac 1
BINP  inp   0    V = 0.6 + {va}/2 + v(vdiff)/2
BINN  inn   0    V = 0.6 + {va}/2 - v(vdiff)/2
VOUTM outm  0    0.6
VOUTS outs  0    0.6

XMAST vdd 0 inp inn outm vbp vbpc vbnc vctl bhal_ota
XSLV  vdd 0 inp inn outs vbp vbpc vbnc vctl bhal_ota

* =============================================================================
* Sweep at three temperatures
* =============================================================================

* A positive input difference makes OUT source current into VOUTM
.control
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 105
let k = 0
while k < 3
  let t = temps[k]
  option temp = $&t
  dc VD -0.075 0.075 0.0025
  let iout = i(voutm)
  let gm_large = (iout[60] - iout[0])/(2*0.075)*1e6
  let izero = iout[30]*1e9
  set gml = "$&gm_large"
  set izr = "$&izero"
  ac lin 1 100 100
  let gm_small_us = mag(i(voutm))*1e6
  let gm_slave_us = mag(i(vouts))*1e6
  let gm_large_us = $gml
  let iout_zero_na = $izr
  let gm_error = (gm_large_us/gm_small_us - 1)*100
  let master_slave_pct = (gm_small_us/gm_slave_us - 1)*100
  echo temperature $&t
  print gm_small_us gm_large_us iout_zero_na gm_error gm_slave_us master_slave_pct
  set err$&k = "$&gm_error"
  let k = k + 1
end
let gm_error_cold_pct = $err0
let gm_error_pct      = $err1
let gm_error_hot_pct  = $err2
print gm_error_cold_pct gm_error_pct gm_error_hot_pct
.endc
.end
