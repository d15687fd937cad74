* -----------------------------------------------------------------------------
* tone.inc  400 mVpp tone about the common mode
* -----------------------------------------------------------------------------

.include fixture.inc

VDD   vdd  0   {vdd}
VIN   vins 0   dc {vin_dc} ac 1 sin(0.6 0.2 {ftone})
RIN   vins in  10k

.include trim.inc

.control
tran 0.5u 1.2m 0 0.5u
write thd.raw v(out)
.endc
