* bhal one-OTA gm bench

* -----------------------------------------------------------------------------
* gm.sp  one OTA against I_T / dV at code 7
* -----------------------------------------------------------------------------

* The OTA alone has no f0 to search on, so code 7 is held. VOUT holds OUT at
* the common mode and reads the output current.

.param vdd=1.8

VDD   vdd   0    {vdd}
VCM   vcms  0    0.6
RCM   vcms  vcm  1k
VREF  vrefs 0    0.75
RREF  vrefs vref 1k
IREF  vdd   iref 270n
VT3   trim3 0    0
VT2   trim2 0    {vdd}
VT1   trim1 0    {vdd}
VT0   trim0 0    {vdd}

VINP  inp   0    dc 0.6 ac 0.5
VINN  inn   0    dc 0.6 ac 0.5 180
VOUT  out   0    0.6

XBIAS vdd 0 iref trim3 trim2 trim1 trim0 vbp vbpc vbnc vbn isr bhal_bias
XREP  vdd 0 vcm vref vbp vbn isr vctl bhal_replica
XOTA  vdd 0 inp inn out vbp vbpc vbnc vctl bhal_ota

.control
ac lin 1 100 100
let gm_us    = mag(i(vout))*1e6
let it_na    = (abs(@m.xota.xt1a.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xota.xt1b.msky130_fd_pr__pfet_01v8[id]))*1e9
let gm_ratio = gm_us*1e-6*0.15/(it_na*1e-9)
print gm_us it_na gm_ratio
.endc
.end
