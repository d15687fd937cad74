* bhal fine step bench

* -----------------------------------------------------------------------------
* tune.sp  IOUT of bhal_tune at every F code
* -----------------------------------------------------------------------------

* IOUT feeds the filter's own bias block and replica, so the load is the real
* IREF diode. IIN and the cell draw from supplies of their own, and the power
* counts both, IOUT included. The trim code is held at 7.

.param vdd=1.8
.csparam vdd_run={vdd}

VDD   vdd   0    {vdd}
VDDT  vddt  0    {vdd}
VDDI  vddi  0    {vdd}
VCM   vcms  0    0.6
RCM   vcms  vcm  1k
VREF  vrefs 0    0.75
RREF  vrefs vref 1k
IIN   vddi  iin  270n
VT3   trim3 0    0
VT2   trim2 0    {vdd}
VT1   trim1 0    {vdd}
VT0   trim0 0    {vdd}

VF3   f3    0    0
VF2   f2    0    0
VF1   f1    0    0
VF0   f0    0    0
VOUT  iout  iref 0

XTUNE vddt 0 iin iout f3 f2 f1 f0 bhal_tune
XBIAS vdd 0 iref trim3 trim2 trim1 trim0 vbp vbpc vbnc vbn isr bhal_bias
XREP  vdd 0 vcm vref vbp vbn isr vctl bhal_replica

* =============================================================================
* Static levels on F, one operating point a code
* =============================================================================

.control
let iout_code  = vector(16)
let iin_code   = vector(16)
let power_code = vector(16)
let room_code  = vector(16)
let code = 0
while code < 16
  let level = vdd_run*floor(code/8)
  alter vf3 dc = $&level
  let level = vdd_run*(floor(code/4) - 2*floor(code/8))
  alter vf2 dc = $&level
  let level = vdd_run*(floor(code/2) - 2*floor(code/4))
  alter vf1 dc = $&level
  let level = vdd_run*(code - 2*floor(code/2))
  alter vf0 dc = $&level
  op
  let iout_code[code]  = i(vout)
  let iin_code[code]   = -i(vddi)
  let power_code[code] = -(i(vddt) + i(vddi))*vdd_run
  let room_code[code]  = vdd_run - v(iin)
  let code = code + 1
end

* the top unit of each stack takes the stack's Vds, read with every bit on
let stack_vds = vector(4)
let stack_vds[3] = v(xtune.s3) - v(xtune.u3_2)
let stack_vds[2] = v(xtune.s2) - v(xtune.u2_2)
let stack_vds[1] = v(xtune.s1) - v(xtune.u1_2)
let stack_vds[0] = v(xtune.s0) - v(xtune.u0_2)

* =============================================================================
* Figures
* =============================================================================

let step_pct = vector(15)
let code = 1
while code < 16
  let step_pct[code - 1] = (iout_code[code] - iout_code[code - 1])/iin_code[0]*100
  let code = code + 1
end

let gain_error_pct = (iout_code[0]/iin_code[0] - 1)*100
let step_min_pct   = vecmin(step_pct)
let step_max_pct   = vecmax(step_pct)
let span_pct       = (iout_code[15]/iout_code[0] - 1)*100
let power_uw       = vecmax(power_code)*1e6
let iin_room_mv    = vecmin(room_code)*1e3
let stack_vds_mv   = vecmin(stack_vds)*1e3
print gain_error_pct step_min_pct step_max_pct span_pct power_uw iin_room_mv stack_vds_mv
.endc
.end
