* bhal noise bench

* -----------------------------------------------------------------------------
* noise.sp  output noise from 10 Hz to 200 kHz
* -----------------------------------------------------------------------------

.include fixture.inc

VDD   vdd  0   {vdd}
VIN   vins 0   dc {vin_dc} ac 1
RIN   vins in  10k

.include trim.inc

* The 10 kOhm source resistor is part of the bench and its noise is kept in
* the total (about 2 uV at OUT).
.control
noise v(out) vin dec 20 10 200k
print all
let noise_uv = onoise_total*1e6
print noise_uv
.endc
.end
