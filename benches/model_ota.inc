* -----------------------------------------------------------------------------
* model_ota.inc  one OTA with its bias, for the model fit
* -----------------------------------------------------------------------------

* Included after the corner's header and cells, with the vectors corner_vdd,
* corner_temp, corner_code, x_draw, diode_raise and diode_lower, and the
* parameters of the transfer sweep (vid_limit, vc_low, vc_step, vc_levels,
* settle, ramp). The OTA's inputs straddle VC by VID/2 and OUT is held at VC,
* so the sweep gives Iout(Vid, Vc) with every terminal where the biquad keeps
* it. The cells are a copy in which bhal_ota brings out the loads' common node
* X and the mirror diode nodes D1, D2 and P1 as its last pins.

.param vdd=1.8 code=7 vid_ac=1 vc_ac=0 out_ac=0 x_ac=0 x_dc=0
.param ac_d1=0 ac_d2=0 ac_p1=0 dc_d1=0 dc_d2=0 dc_p1=0

VDD   vdd   0    {vdd}
VCM   vcms  0    0.6
RCM   vcms  vcm  1k
VREF  vrefs 0    0.75
RREF  vrefs vref 1k
IREF  vdd   iref 270n
VT3   trim3 0    {vdd*floor(code/8)}
VT2   trim2 0    {vdd*(floor(code/4)-2*floor(code/8))}
VT1   trim1 0    {vdd*(floor(code/2)-2*floor(code/4))}
VT0   trim0 0    {vdd*(code-2*floor(code/2))}

* differential and common-mode drive
* In the transient VC climbs a staircase from vc_low, one level a period,
* and VID ramps up and down across the range at every level.
.param period = {settle + 2*ramp}
.csparam sweep_stop = {vc_levels*period}

VC    vcx   0    dc 0.6 ac {vc_ac}
BVS   vc    vcx  v = time <= 0 ? 0 : (floor(time/{period}) < 1 ? 0.6 : {vc_low} + (floor(time/{period}) - 1)*{vc_step})
+                    + ({vc_low} + floor(time/{period})*{vc_step} - (floor(time/{period}) < 1 ? 0.6 : {vc_low} + (floor(time/{period}) - 1)*{vc_step}))
+                    * min(1, (time - floor(time/{period})*{period})/(0.5*{settle})) - 0.6
VID   vid   0    dc 0   ac {vid_ac} pulse({-vid_limit} {vid_limit} {settle} {ramp} {ramp} 1n {period})
BINP  inps  0    v = v(vc) + 0.5*v(vid)
VSP   inp   inps dc 0
BINN  inns  0    v = v(vc) - 0.5*v(vid)
VSN   inn   inns dc 0
BOUT  outs  0    v = v(vc)
VOUT  out   outs dc 0   ac {out_ac}

XBIAS vdd 0 iref trim3 trim2 trim1 trim0 vbp vbpc vbnc vbn isr bhal_bias
XREP  vdd 0 vcm vref vbp vbn isr vctl bhal_replica
XOTA  vdd 0 inp inn out vbp vbpc vbnc vctl x d1 d2 p1 bhal_ota

* current drawn out of X, as its capacitance draws it
IX    x     0    dc {x_dc} ac {x_ac}

* current that raises each mirror diode's own, fed into the NMOS diodes
* and drawn out of the PMOS one
ID1   0     d1   dc {dc_d1} ac {ac_d1}
ID2   0     d2   dc {dc_d2} ac {ac_d2}
IP1   p1    0    dc {dc_p1} ac {ac_p1}

.control
option temp = $&corner_temp
alterparam vdd = $&corner_vdd

* Gm(f) at every code, one plot each
set appendwrite
let trial = 0
while trial < 16
  alterparam code = $&trial
  reset
  ac dec 20 100 1meg
  write ota_codes.raw i(vout)
  let trial = trial + 1
end
unset appendwrite

* held code
alterparam code = $&corner_code
reset

* Gm(f) and the pins' currents, VID, VC and OUT driven in turn
ac dec 20 100 100meg
write ota_vid.raw i(vout) i(vsp) i(vsn)

alterparam vid_ac = 0
alterparam vc_ac = 1
reset
ac dec 20 100 100meg
write ota_vc.raw i(vout) i(vsp) i(vsn)

alterparam vc_ac = 0
alterparam out_ac = 1
reset
ac dec 20 100 100meg
write ota_out.raw i(vout) i(vsp) i(vsn)

* admittance of X, one ampere drawn
alterparam out_ac = 0
alterparam x_ac = 1
reset
ac dec 20 100 100meg
write ota_x.raw v(x) i(vout)

* admittance of each mirror diode node at its bias, with its current raised
* and with it lowered, nine plots in the order D1, D2 and P1
alterparam x_ac = 0
set appendwrite
foreach node d1 d2 p1
  alterparam ac_$node = 1
  foreach drive 0 $&diode_raise $&diode_lower
    alterparam dc_$node = $drive
    reset
    ac dec 10 100 100k
    write ota_mirrors.raw v(d1) v(d2) v(p1)
  end
  alterparam ac_$node = 0
  alterparam dc_$node = 0
end
unset appendwrite

* Iout(Vid, Vc)
* The kit's HSPICE compatibility sends every point of a DC sweep of this OTA
* through gmin and source stepping, minutes a corner, so the transfer is
* swept in a slow transient instead and read on both ramps.
reset
tran 1u $&sweep_stop 0 2u
write ota_sweep.raw v(vid) v(vc) i(vout) v(x)

* Iout(Vid, Vc) and Vx with x_draw drawn out of X and then fed in
alterparam x_dc = $&x_draw
reset
tran 1u $&sweep_stop 0 2u
write ota_sweep_drawn.raw v(vid) v(vc) i(vout) v(x)

let x_fed = -x_draw
alterparam x_dc = $&x_fed
reset
tran 1u $&sweep_stop 0 2u
write ota_sweep_fed.raw v(vid) v(vc) i(vout) v(x)

* corner temperature last, so the run reads as the corner's, with X left free
alterparam x_dc = 0
reset
op
.endc
