* -----------------------------------------------------------------------------
* fixture.inc  references, trim pins and load around bhal
* -----------------------------------------------------------------------------

.include ../spice/bhal.spice

.param vdd=1.8 code=7 vin_dc=0.6
.csparam vdd_corner={vdd}
.csparam vin_bench={vin_dc}

* bench references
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

XDUT  vdd 0 in out vcm vref iref trim3 trim2 trim1 trim0 vbp vbpc vbnc vctl bhal
