* -----------------------------------------------------------------------------
* model_filter.inc  whole filter at the corner, for the model bench
* -----------------------------------------------------------------------------

* Included after the corner's header, cells and the values corner_vdd and
* corner_temp. The code is searched at 27 C and 1.8 V as in every bench.

.include fixture.inc

VDD   vdd  0   {vdd}
VIN   vins 0   dc {vin_dc} ac 1
RIN   vins in  10k

.include trim.inc

.control
* vectors kept in the const plot, which every analysis can read
setplot const
let held      = trim_best
let corner_f0 = vector(16)

* f0 at every code, corner supply and temperature
let trial = 0
while trial < 16
  alterparam code = $&trial
  alterparam vdd = $&corner_vdd
  reset
  option temp = $&corner_temp
  ac lin 3 5k 15k
  let y  = 1/(mag(v(out)/v(in))^2)
  let u  = (2*pi*real(frequency))^2
  let q2 = ((y[2]-y[0])/(u[2]-u[0]) - (y[1]-y[0])/(u[1]-u[0]))/(u[2]-u[1])
  let q1 = (y[1]-y[0])/(u[1]-u[0]) - q2*(u[0]+u[1])
  let q0 = y[0] - q1*u[0] - q2*u[0]^2
  let const.corner_f0[trial] = (q0/q2)^0.25/(2*pi)
  let trial = trial + 1
end

* held code
alterparam code = $&held
alterparam vdd = $&corner_vdd
reset
option temp = $&corner_temp
ac dec 40 200 200k
write filter_ac.raw v(in) v(out)

* The spectrum runs past 200 kHz, so the model integrates the band to its end.
noise v(out) vin dec 20 10 230k
setplot previous
write filter_noise.raw onoise_spectrum

setplot const
let code = 0
while code < 16
  let f0_code = corner_f0[code]
  echo "model_f0_code$&code = $&f0_code"
  let code = code + 1
end
echo "model_held = $&held"
.endc
