* bhal startup bench

* -----------------------------------------------------------------------------
* startup.sp  10 us supply ramp from zero, OUT onto IN
* -----------------------------------------------------------------------------

.include fixture.inc

VDD   vdd  0   dc {vdd} pwl(0 0 10u {vdd})
VIN   vins 0   dc {vin_dc} ac 1
RIN   vins in  10k

.include trim.inc

.control
tran 0.5u 1.2m 0 0.5u uic
write startup.raw v(in) v(out)
.endc
.end
