* rc.cir  rc lowpass writing binary and ascii raw files

vin in  0   dc 0 ac 1 pulse(0 1 1u 1n 1n 1 2)
r1  in  out 1k
c1  out 0   1n

.control
ac dec 10 1k 10meg
tran 10n 10u 0 10n

* binary, two plots appended
set filetype=binary
setplot ac1
write rc_binary.raw v(in) v(out)
set appendwrite
setplot tran1
write rc_binary.raw v(in) v(out)
unset appendwrite

* ascii, same two plots
set filetype=ascii
setplot ac1
write rc_ascii.raw v(in) v(out)
set appendwrite
setplot tran1
write rc_ascii.raw v(in) v(out)
.endc

.end
