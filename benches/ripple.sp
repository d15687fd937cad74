* bhal ripple rectification bench

* -----------------------------------------------------------------------------
* ripple.sp  shift of OUT's mean under 400 mVpp at 1 MHz
* -----------------------------------------------------------------------------

.include fixture.inc

VDD   vdd  0   {vdd}
VIN   vins 0   dc {vin_dc} ac 1 sin(0.6 0.2 1meg)
RIN   vins in  10k

.include trim.inc

.control
* the quiet level is kept in a variable, since vectors die with their plot
op
let out_quiet = v(out)
set quiet = "$&out_quiet"
tran 5n 200u 0 5n
meas tran out_mean avg v(out) from=150u to=200u
let ripple_shift_mv = (out_mean - $quiet)*1e3
print ripple_shift_mv
.endc
.end
