* bhal power bench

* -----------------------------------------------------------------------------
* power.sp  idle supply power from a transient
* -----------------------------------------------------------------------------

.include fixture.inc

VDD   vdd  0   {vdd}
VIN   vins 0   dc {vin_dc} ac 1
RIN   vins in  10k

.include trim.inc

* IREF is drawn from VDD, so its 270 nA is counted
.control
tran 1u 200u
meas tran idd avg i(vdd) from=100u to=200u
let power_uw = -idd*vdd_run*1e6
print power_uw
.endc
.end
