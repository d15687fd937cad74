* bhal ac bench

* -----------------------------------------------------------------------------
* ac.sp  passband gain and 1 MHz attenuation
* -----------------------------------------------------------------------------

.include fixture.inc

VDD   vdd  0   {vdd}
VIN   vins 0   dc {vin_dc} ac 1
RIN   vins in  10k

.include trim.inc

.control
ac dec 50 100 2meg
write ac.raw v(in) v(out)
.endc
.end
