* -----------------------------------------------------------------------------
* trim.inc  trim code search at 27 C and 1.8 V
* -----------------------------------------------------------------------------

* The search runs with IN at the 0.6 V common mode whatever the bench's own
* DC level, so every bench holds the same code.

* f0 is the natural frequency of the dominant pole pair, from 1/|H|^2 =
* c0 + c1 u + c2 u^2 (u = w^2) through 5, 10 and 15 kHz. The magnitude is
* nearly blind to the far mirror poles, which shift the -90 degree point.

* The target sits 0.65% above 20 kHz, the middle of the drift from the trim
* point to the ends of the temperature range (design note 30).
.control
let trim_target = 20.13e3
let vdd_run   = vdd_corner
let vin_run   = vin_bench
let trial     = 0
let trim_best = 0
let trim_err  = 1e9
let trim_f0   = vector(16)
alterparam vdd = 1.8
alterparam vin_dc = 0.6

while trial < 16
  alterparam code = $&trial
  reset
  option temp = 27
  ac lin 3 5k 15k
  let y  = 1/(mag(v(out)/v(in))^2)
  let u  = (2*pi*real(frequency))^2
  let q2 = ((y[2]-y[0])/(u[2]-u[0]) - (y[1]-y[0])/(u[1]-u[0]))/(u[2]-u[1])
  let q1 = (y[1]-y[0])/(u[1]-u[0]) - q2*(u[0]+u[1])
  let q0 = y[0] - q1*u[0] - q2*u[0]^2
  let trial_f0 = (q0/q2)^0.25/(2*pi)
  let trim_f0[trial] = trial_f0
  if abs(trial_f0 - trim_target) < trim_err
    let trim_err  = abs(trial_f0 - trim_target)
    let trim_best = trial
  end
  let trial = trial + 1
end

* corner supply and temperature back, code held
alterparam code = $&trim_best
alterparam vdd = $&vdd_run
alterparam vin_dc = $&vin_run
reset
print trim_best
.endc
