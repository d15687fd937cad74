* -----------------------------------------------------------------------------
* model_thd.inc  filter under a sine, transistor points for the model
* -----------------------------------------------------------------------------

* Included after the corner's header and cells, with corner_vdd, corner_temp,
* corner_code, thd_freq and thd_amp. The code is the one the model bench found.

.include fixture.inc

VDD   vdd  0   {vdd}
VIN   vins 0   dc {vin_dc} ac 1 sin(0.6 {thd_amp} {thd_freq})
RIN   vins in  10k

.control
alterparam code = $&corner_code
alterparam vdd = $&corner_vdd
reset
option temp = $&corner_temp
.endc
