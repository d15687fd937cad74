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

* I_T and the gate-bias diode current
* Both are read in the schematic blocks, the bias diode that every tail copies
* and a replica load cell on the same VCTL, so they hold with the OTA extracted.
op
let it_na     = (abs(@m.xdut.xbias.xpda.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xpdb.msky130_fd_pr__pfet_01v8[id]))*1e9
let idiode_na = abs(@m.xdut.xrep.xlr0.xna.msky130_fd_pr__nfet_01v8_lvt[id])*1e9
print it_na idiode_na
.endc
.end
