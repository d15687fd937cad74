* bhal offset split bench

* -----------------------------------------------------------------------------
* pairs.sp  output offset split by matched device pair
* -----------------------------------------------------------------------------

.include fixture.inc

VDD   vdd  0   {vdd}
VIN   vins 0   dc {vin_dc} ac 1
RIN   vins in  10k

.include trim.inc

* Each pair's share is its threshold difference, taken to the input through
* gm/Id and the degeneration (dV = 0.15 V) for currents, directly for the
* input pair. A device drawn as A and B units reads their mean threshold.
* Beta mismatch is not in the split, only in the offset bench.
.control
op
let dv = 0.15
let gmid_t  = @m.xdut.xota1.xt1a.msky130_fd_pr__pfet_01v8[gm]/@m.xdut.xota1.xt1a.msky130_fd_pr__pfet_01v8[id]
let gmid_n  = @m.xdut.xota1.xn1a.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xdut.xota1.xn1a.msky130_fd_pr__nfet_01v8_lvt[id]
let gmid_p  = @m.xdut.xota1.xp1.msky130_fd_pr__pfet_01v8[gm]/@m.xdut.xota1.xp1.msky130_fd_pr__pfet_01v8[id]

let offset_input_mv = (@m.xdut.xota1.xm1.msky130_fd_pr__pfet_01v8_lvt[vth] - @m.xdut.xota1.xm2.msky130_fd_pr__pfet_01v8_lvt[vth])*1e3
let offset_tail_mv  = abs(gmid_t)*(@m.xdut.xota1.xt1a.msky130_fd_pr__pfet_01v8[vth] + @m.xdut.xota1.xt1b.msky130_fd_pr__pfet_01v8[vth] - @m.xdut.xota1.xt2a.msky130_fd_pr__pfet_01v8[vth] - @m.xdut.xota1.xt2b.msky130_fd_pr__pfet_01v8[vth])*dv*1e3/2
let offset_n14_mv   = abs(gmid_n)*(@m.xdut.xota1.xn1a.msky130_fd_pr__nfet_01v8_lvt[vth] + @m.xdut.xota1.xn1b.msky130_fd_pr__nfet_01v8_lvt[vth] - @m.xdut.xota1.xn4a.msky130_fd_pr__nfet_01v8_lvt[vth] - @m.xdut.xota1.xn4b.msky130_fd_pr__nfet_01v8_lvt[vth])*dv*1e3/2
let offset_n23_mv   = abs(gmid_n)*(@m.xdut.xota1.xn2a.msky130_fd_pr__nfet_01v8_lvt[vth] + @m.xdut.xota1.xn2b.msky130_fd_pr__nfet_01v8_lvt[vth] - @m.xdut.xota1.xn3a.msky130_fd_pr__nfet_01v8_lvt[vth] - @m.xdut.xota1.xn3b.msky130_fd_pr__nfet_01v8_lvt[vth])*dv*1e3/2
let offset_p12_mv   = abs(gmid_p)*(@m.xdut.xota1.xp1.msky130_fd_pr__pfet_01v8[vth] - @m.xdut.xota1.xp2.msky130_fd_pr__pfet_01v8[vth])*dv*1e3
print offset_input_mv offset_tail_mv offset_n14_mv offset_n23_mv offset_p12_mv
.endc
.end
