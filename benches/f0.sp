* bhal f0 bench
* -----------------------------------------------------------------------------
* f0.sp  natural frequency at the held trim code
* -----------------------------------------------------------------------------

.include fixture.inc

VDD   vdd  0   {vdd}
VIN   vins 0   dc {vin_dc} ac 1
RIN   vins in  10k

.include trim.inc

.control
ac dec 40 200 200k
write f0.raw v(in) v(out)

* tail and gate-bias diode currents
op
let it_na     = (abs(@m.xdut.xota1.xt1a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xota1.xt1b.msky130_fd_pr__pfet_01v8[id]))*1e9
let idiode_na = abs(@m.xdut.xota1.xl1.xna.msky130_fd_pr__nfet_01v8_lvt[id])*1e9
print it_na idiode_na
.endc
.end
