* bhal servo bench

* -----------------------------------------------------------------------------
* servo.sp  replica servo loop gain and phase margin
* -----------------------------------------------------------------------------

.include fixture.inc

VDD   vdd  0   {vdd}
VIN   vins 0   dc {vin_dc} ac 1
RIN   vins in  10k

.include trim.inc

* The loop is closed inside bhal_replica. The servo holds RA on SA, so with
* VREF driven the closed-loop gain H = RA/SA is T/(1+T) and T = H/(1-H).
.control
alter @vref[acmag] = 1
ac dec 40 10 100meg
let loop_gain = (v(xdut.xrep.ra)/v(xdut.xrep.sa))/(1 - v(xdut.xrep.ra)/v(xdut.xrep.sa))
let loop_mag  = mag(loop_gain)
let loop_ph   = cph(loop_gain)*180/pi
let point = 0
let last  = length(loop_mag) - 1
while point < last
  if loop_mag[point] < 1
    break
  end
  let point = point + 1
end
let dc_loop_db = db(loop_mag[0])
print dc_loop_db

* no figure at all when the loop gain never crosses unity
if (point > 0) & (loop_mag[point] < 1)
  let lo = point - 1
  let ratio  = (1 - loop_mag[lo])/(loop_mag[point] - loop_mag[lo])
  let ugf_hz = real(frequency[lo]) + ratio*(real(frequency[point]) - real(frequency[lo]))
  let pm_deg = 180 + loop_ph[lo] + ratio*(loop_ph[point] - loop_ph[lo])
  print ugf_hz pm_deg
else
  echo servo loop gain does not cross unity in the sweep
end
.endc
.end
