* bhal servo bench, known loop

* -----------------------------------------------------------------------------
* servo_known.sp  a loaded two-pole loop of known margin, broken as the servo is
* -----------------------------------------------------------------------------

* Run by bhal.loop next to servo.sp, with the same injections and the same
* reading. The break has a load on either side, of the order of the servo's:
* 20 pF on the driver's side, 60 pF on the far side. A voltage injection alone
* would read (K + Yb) / Ya here, not the loop gain K / (Ya + Yb).

* A0 = gm (Ra || Rb) = 1000, first pole 1 / ((Ra || Rb)(Ca + Cb)) near 30 Hz,
* second pole 1 / (R1 C1) near 43 kHz: crossover near 30 kHz, as the servo's.
.param gm=15u ra=200meg rb=100meg ca=20p cb=60p r1=1meg c1=3.7p
.csparam gm_k={gm}
.csparam ra_k={ra}
.csparam rb_k={rb}
.csparam ca_k={ca}
.csparam cb_k={cb}
.csparam r1_k={r1}
.csparam c1_k={c1}

* driver side: a transconductance from the loop's far end, with its own load
GDRV  vctls 0     ctl 0 {gm}
RA    vctls 0     {ra}
CA    vctls 0     {ca}

* the break, as in servo.sp
VLX   vctls vctl  dc 0 ac 0
ILX   0     vctl  dc 0 ac 0

* far side, and the second pole behind a buffer
RB    vctl  0     {rb}
CB    vctl  0     {cb}
EBUF  p     0     vctl 0 1
R1    p     ctl   {r1}
C1    ctl   0     {c1}

.control
* the exact margin of T = A0 / ((1 + s/p1)(1 + s/p2)): |T| = 1 is a quadratic in w^2
let r_par = ra_k*rb_k/(ra_k + rb_k)
let a0 = gm_k*r_par
let p1 = 1/(r_par*(ca_k + cb_k))
let p2 = 1/(r1_k*c1_k)
let qa = 1/(p1*p1*p2*p2)
let qb = 1/(p1*p1) + 1/(p2*p2)
let qc = 1 - a0*a0
let wc = sqrt((-qb + sqrt(qb*qb - 4*qa*qc))/(2*qa))
let known_exact_pm_deg = 180 - (atan(wc/p1) + atan(wc/p2))*180/pi
let known_exact_ugf_hz = wc/(2*pi)
print known_exact_pm_deg known_exact_ugf_hz
.endc

.include servo_runs.inc
.end
