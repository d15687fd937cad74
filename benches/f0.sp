* bhal f0 bench
* -----------------------------------------------------------------------------
* f0.sp  natural frequency at the held trim code
* -----------------------------------------------------------------------------

.include fixture.inc

VDD   vdd  0   {vdd}
VIN   vins 0   dc {vin_dc} ac 1
RIN   vins in  10k

.include trim.inc

* trim point with the code held, for the drift
.control
alterparam vdd = 1.8
reset
option temp = 27
ac dec 40 200 200k
write f0_trim.raw v(in) v(out)

* corner
alterparam vdd = $&vdd_run
reset
ac dec 40 200 200k
write f0.raw v(in) v(out)

.endc
.end
