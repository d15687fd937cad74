* bhal headroom bench

* -----------------------------------------------------------------------------
* headroom.sp  least Vds - Vdsat of each block at both input limits
* -----------------------------------------------------------------------------

.include fixture.inc

VDD   vdd  0   {vdd}
VIN   vins 0   dc {vin_dc} ac 1
RIN   vins in  10k

.include trim.inc

* Devices meant to sit in triode (the load pairs, the trim switches) and the
* diode stacks of the load cells are left out. The sink margin is the
* gate-bias sinks of every load cell, the load gate's room above VSS.
.control
foreach vin_now 0.38 0.82
  alter vin dc = $vin_now
  op

  let least = 10
  foreach ota xota1 xota2
    foreach dev xt1a xt1b xt2a xt2b xp1 xp1c xp2 xp3
      let margin = abs(@m.xdut.{$ota}.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$ota}.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
      let least = (margin lt least) ? margin : least
    end
    foreach dev xm1 xm2
      let margin = abs(@m.xdut.{$ota}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$ota}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let least = (margin lt least) ? margin : least
    end
    foreach dev xn1a xn1b xn1c xn2a xn2b xn2c xn3a xn3b xn3c xn4a xn4b xn4c
      let margin = @m.xdut.{$ota}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.{$ota}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      let least = (margin lt least) ? margin : least
    end
  end
  let headroom_ota_mv = least*1e3

  let least = 10
  foreach cell xota1.xl1 xota1.xl2 xota2.xl1 xota2.xl2 xrep.xlr0 xrep.xlr1 xrep.xlr2
    foreach dev xna xnb
      let margin = @m.xdut.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      let least = (margin lt least) ? margin : least
    end
  end
  let headroom_sink_mv = least*1e3

  let least = 10
  * The TA and BA units are vector instances. TR and BR share their gates and,
  * with RA held on SA, their drain voltage, so they stand in.
  let margin = abs(@m.xdut.xrep.xtr.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xrep.xtr.msky130_fd_pr__pfet_01v8[vdsat])
  let least = (margin lt least) ? margin : least
  let margin = @m.xdut.xrep.xbr.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xrep.xbr.msky130_fd_pr__nfet_01v8[vdsat]
  let least = (margin lt least) ? margin : least
  foreach dev xmfa xmfb
    let margin = abs(@m.xdut.xrep.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xrep.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let least = (margin lt least) ? margin : least
  end
  foreach dev xfp xfn xsp xsn xndb
    let margin = @m.xdut.xrep.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xrep.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let least = (margin lt least) ? margin : least
  end
  let headroom_replica_mv = least*1e3

  let least = 10
  let margin = abs(@m.xdut.xrep.xs.xts.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xrep.xs.xts.msky130_fd_pr__pfet_01v8[vdsat])
  let least = (margin lt least) ? margin : least
  foreach dev xm1 xm2
    let margin = abs(@m.xdut.xrep.xs.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xrep.xs.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let least = (margin lt least) ? margin : least
  end
  foreach dev xn1 xn2
    let margin = @m.xdut.xrep.xs.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xrep.xs.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let least = (margin lt least) ? margin : least
  end
  let headroom_servo_mv = least*1e3

  print headroom_ota_mv headroom_sink_mv headroom_replica_mv headroom_servo_mv
end

* bias at both ends of the trim range, IN at the common mode
alter vin dc = 0.6
foreach code_now 0 15
  alterparam code = $code_now
  reset
  op
  let least = 10
  foreach dev xpda xpdb xpn1 xpv
    let margin = abs(@m.xdut.xbias.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
    let least = (margin lt least) ? margin : least
  end
  let margin = @m.xdut.xbias.xdnc.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xbias.xdnc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let least = (margin lt least) ? margin : least

  * The base units MO0 and MC0 are vector instances, out of reach of a probe.
  * The single bit-0 units share their gates, so their Vdsat stands in, across
  * the base nodes O0 and VBP. MC1 carries current only when bit 0 is on.
  let margin = v(xdut.xbias.o0) - @m.xdut.xbias.xmo1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let least = (margin lt least) ? margin : least
  if $code_now > 0
    let margin = v(vbp) - v(xdut.xbias.o0) - @m.xdut.xbias.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let least = (margin lt least) ? margin : least
  end

  * the copy that sinks the replica's current from ISR, read the same way
  let margin = v(xdut.xbias.q0) - @m.xdut.xbias.xro1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let least = (margin lt least) ? margin : least
  if $code_now > 0
    let margin = v(xdut.isr) - v(xdut.xbias.q0) - @m.xdut.xbias.xrc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let least = (margin lt least) ? margin : least
  end
  let headroom_bias_mv = least*1e3
  print headroom_bias_mv
end
.endc
.end
