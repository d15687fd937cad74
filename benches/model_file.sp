* bhal model file bench

* -----------------------------------------------------------------------------
* model_file.sp  f0 at the held code, read as the model file reads it
* -----------------------------------------------------------------------------

.include fixture.inc

VDD   vdd  0   {vdd}
VIN   vins 0   dc {vin_dc} ac 1
RIN   vins in  10k

.include trim.inc

* |H| at 5, 10 and 15 kHz, the three points of the model file's f0 by code
.control
ac lin 3 5k 15k
write model_file.raw v(in) v(out)
.endc
.end
