* bhal thd10k bench

* -----------------------------------------------------------------------------
* thd10k.sp  400 mVpp 10 kHz tone about the common mode
* -----------------------------------------------------------------------------

.param ftone=10k
.include tone.inc
.end
