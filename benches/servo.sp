* bhal servo bench

* -----------------------------------------------------------------------------
* servo.sp  replica servo loop gain, the loop broken at VCTL
* -----------------------------------------------------------------------------

* Run by bhal.loop, which writes servo_cells.spice into the run folder: the
* corner's models and the cells, with VCTL split where the servo's output
* devices (M2 and N2 of bhal_servo) meet it. Their drains come out of bhal as
* VCTLS; VCTL keeps the load gates, the loop capacitors and the wiring. The
* loads on both sides stay, and the two injections of servo_runs.inc take the
* loaded loop gain. vdd is the corner's, from the header.
.include servo_cells.spice

.param code=7 vin_dc=0.6
.csparam vdd_corner={vdd}
.csparam vin_bench={vin_dc}

* bench references, as in fixture.inc
VCM   vcms  0    0.6
RCM   vcms  vcm  1k
VREF  vrefs 0    0.75
RREF  vrefs vref 1k
IREF  vdd   iref 270n

* trim code held on pins
VT3   trim3 0 {vdd*floor(code/8)}
VT2   trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1   trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0   trim0 0 {vdd*(code-2*floor(code/2))}

* slow ADC input
CL    out   0 0.5p

VDD   vdd  0   {vdd}
VIN   vins 0   dc {vin_dc} ac 1
RIN   vins in  10k

* the break: VLX in series from the servo's side to the rest, ILX into the rest
VLX   vctls vctl  dc 0 ac 0
ILX   0     vctl  dc 0 ac 0

XDUT  vdd 0 in out vcm vref iref trim3 trim2 trim1 trim0 vbp vbpc vbnc vctl vctls bhal

.include trim.inc

* IN takes no signal while the loop is read
.control
alter @vin[acmag] = 0
.endc

.include servo_runs.inc
.end
