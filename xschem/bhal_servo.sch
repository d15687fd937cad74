v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bhal_servo.sch  servo amplifier of the VCTL tuning loop
------------------------------------------------------------} 0 -80 0 0 0.4 0.4 {}
T {tail} 300 40 0 0 0.5 0.5 {layer=4}
T {input pair} 60 190 0 0 0.5 0.5 {layer=4}
T {mirror load} 400 590 0 0 0.5 0.5 {layer=4}

C {iopin.sym} 40 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 560 0 1 {name=p2 lab=VSS}
C {ipin.sym} 120 280 0 0 {name=p3 lab=INP}
C {ipin.sym} 880 280 0 1 {name=p4 lab=INN}
C {opin.sym} 900 360 0 0 {name=p5 lab=OUT}
C {ipin.sym} 120 100 0 0 {name=p6 lab=VBP}

N 40 0 500 0 {lab=VDD}
N 500 0 610 0 {lab=VDD}
N 40 560 210 560 {lab=VSS}
N 210 560 320 560 {lab=VSS}
N 320 560 680 560 {lab=VSS}
N 680 560 790 560 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 480 100 0 0 {name=TS
L=14
W=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 100 460 100 {lab=VBP}
N 500 70 500 0 {lab=VDD}
N 500 100 610 100 {lab=VDD}
N 610 100 610 0 {lab=VDD}
N 500 130 500 180 {lab=TS}
N 320 180 500 180 {lab=TS}
N 500 180 680 180 {lab=TS}
C {lab_wire.sym} 400 180 0 0 {name=l1 sig_type=std_logic lab=TS}
T {3.5/14, 81 nA} 630 90 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 280 0 0 {name=M1
L=4.8
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 280 0 1 {name=M2
L=4.8
W=24
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 120 280 280 280 {lab=INP}
N 720 280 880 280 {lab=INN}
N 320 250 320 210 {lab=TS}
N 320 210 320 180 {lab=TS}
N 320 280 430 280 {lab=TS}
N 430 280 430 210 {lab=TS}
N 430 210 320 210 {lab=TS}
N 680 250 680 210 {lab=TS}
N 680 210 680 180 {lab=TS}
N 680 280 570 280 {lab=TS}
N 570 280 570 210 {lab=TS}
N 570 210 680 210 {lab=TS}
T {weak inversion, gm 0.8 uS,
115 um2 for 1.5 mV offset} 740 200 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 440 0 1 {name=N1
L=8
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 440 0 0 {name=N2
L=8
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 320 310 320 360 {lab=D1}
N 320 360 320 410 {lab=D1}
N 360 440 500 440 {lab=D1}
N 500 440 640 440 {lab=D1}
N 500 440 500 360 {lab=D1}
N 500 360 320 360 {lab=D1}
C {lab_wire.sym} 400 360 0 0 {name=l2 sig_type=std_logic lab=D1}
N 680 310 680 360 {lab=OUT}
N 680 360 680 410 {lab=OUT}
N 680 360 900 360 {lab=OUT}
N 320 440 210 440 {lab=VSS}
N 210 440 210 560 {lab=VSS}
N 320 470 320 560 {lab=VSS}
N 680 440 790 440 {lab=VSS}
N 790 440 790 560 {lab=VSS}
N 680 470 680 560 {lab=VSS}
T {W/L 2, D1 near VCTL,
128 um2 for 0.8 mV offset} 810 430 0 0 0.25 0.25 {layer=8}
