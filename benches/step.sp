* bhal step bench

* -----------------------------------------------------------------------------
* step.sp  400 mV input step, 1 us edge
* -----------------------------------------------------------------------------

.include fixture.inc

.param vin_dc=0.4

VDD   vdd  0   {vdd}
VIN   vins 0   dc {vin_dc} ac 1 pulse(0.4 0.8 20u 1u 1u 1 2)
RIN   vins in  10k

.include trim.inc

.control
tran 0.2u 300u 0 0.2u
write step.raw v(out)
.endc
.end
