* bhal load resistance bench

* -----------------------------------------------------------------------------
* rload.sp  OTA load at zero bias against the replica load
* -----------------------------------------------------------------------------

.include fixture.inc

VDD   vdd  0   {vdd}
VIN   vins 0   dc {vin_dc} ac 1
RIN   vins in  10k

.include trim.inc

* At zero bias the pair's conductance is gds of both devices. The replica
* cell's R is its drop over the current that its two devices carry.
.control
op
let g_ota   = @m.xdut.xota1.xl1.xma.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xdut.xota1.xl1.xmb.msky130_fd_pr__pfet_01v8_lvt[gds]
let i_rep   = abs(@m.xdut.xrep.xlr0.xma.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xrep.xlr0.xmb.msky130_fd_pr__pfet_01v8_lvt[id])
let r_ota_kohm = 1e-3/g_ota
let r_rep_kohm = 1e-3*(v(xdut.xrep.ra) - v(xdut.xrep.r1))/i_rep
let rload_err_pct = (r_ota_kohm/r_rep_kohm - 1)*100
let well_mv = (v(xdut.xrep.ra) - v(xdut.xrep.r1))*1e3
print r_ota_kohm r_rep_kohm rload_err_pct well_mv
.endc
.end
