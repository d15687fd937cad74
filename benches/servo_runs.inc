* -----------------------------------------------------------------------------
* servo_runs.inc  the two injections at the servo's break
* -----------------------------------------------------------------------------

* VLX lies in series at the break, VCTLS on the servo's side and VCTL on the
* rest of the node; ILX drives VCTL. bhal.loop takes Tv = -v(vctls)/v(vctl)
* from the first run and Ti = -i(vlx)/(i(vlx) + 1) from the second.
.control
alter @vlx[acmag] = 1
alter @ilx[acmag] = 0
ac dec 100 10 100meg
write servo_v.raw v(vctls) v(vctl)
alter @vlx[acmag] = 0
alter @ilx[acmag] = 1
ac dec 100 10 100meg
write servo_i.raw i(vlx)
.endc
