* bhal offset bench

* -----------------------------------------------------------------------------
* offset.sp  output offset of the filter
* -----------------------------------------------------------------------------

.include fixture.inc

VDD   vdd  0   {vdd}
VIN   vins 0   dc {vin_dc} ac 1
RIN   vins in  10k

.include trim.inc

.control
op
let offset_mv = (v(out) - v(in))*1e3
print offset_mv
.endc
.end
