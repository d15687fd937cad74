* bhal trim code bench

* -----------------------------------------------------------------------------
* codes.sp  f0 at every trim code, 27 C and 1.8 V
* -----------------------------------------------------------------------------

.include fixture.inc

VDD   vdd  0   {vdd}
VIN   vins 0   dc {vin_dc} ac 1
RIN   vins in  10k

.include trim.inc

.control
let code = 0
while code < 16
  let f0_code = trim_f0[code]
  echo "f0_code$&code = $&f0_code"
  let code = code + 1
end

* The search ran at 27 C. One op at the corner's own temperature follows, so
* the run is not taken for a deck that overrides the corner.
op
.endc
.end
