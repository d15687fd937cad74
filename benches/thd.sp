* bhal thd bench

* -----------------------------------------------------------------------------
* thd.sp  400 mVpp 5 kHz tone about the common mode
* -----------------------------------------------------------------------------

.param ftone=5k
.include tone.inc
.end
