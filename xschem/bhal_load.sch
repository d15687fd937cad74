v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bhal_load.sch  VCTL tuned pseudo-resistor between two nodes
------------------------------------------------------------} 0 -160 0 0 0.4 0.4 {}
T {S side} 180 0 0 0 0.5 0.5 {layer=4}
T {load pair} 560 0 0 0 0.5 0.5 {layer=4}
T {X side} 1120 0 0 0 0.5 0.5 {layer=4}
C {iopin.sym} 40 100 0 1 {name=p1 lab=S}
C {iopin.sym} 1400 100 0 0 {name=p2 lab=X}
C {ipin.sym} 620 520 0 0 {name=p3 lab=VCTL}
C {iopin.sym} 40 20 0 1 {name=p4 lab=VDD}
C {iopin.sym} 40 560 0 1 {name=p5 lab=VSS}
N 40 100 180 100 {lab=S}
N 180 100 300 100 {lab=S}
N 300 100 440 100 {lab=S}
N 440 100 540 100 {lab=S}
N 720 100 900 100 {lab=X}
N 900 100 1140 100 {lab=X}
N 1140 100 1260 100 {lab=X}
N 1260 100 1400 100 {lab=X}
N 40 560 220 560 {lab=VSS}
N 220 560 300 560 {lab=VSS}
N 300 560 1140 560 {lab=VSS}
N 1140 560 1220 560 {lab=VSS}
N 340 480 720 480 {lab=VCTL}
N 720 480 1100 480 {lab=VCTL}
N 620 520 720 520 {lab=VCTL}
N 720 520 720 480 {lab=VCTL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 200 0 1 {name=DA2
L=20
W=0.42
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 320 0 1 {name=DA1
L=20
W=0.42
nf=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 480 0 1 {name=NA
L=5
W=2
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
N 300 170 300 100 {lab=S}
N 300 200 180 200 {lab=S}
N 180 200 180 100 {lab=S}
N 300 320 180 320 {lab=S}
N 180 320 180 200 {lab=S}
N 300 230 300 290 {lab=DA}
C {lab_wire.sym} 300 260 0 0 {name=l1 sig_type=std_logic lab=DA}
N 300 350 300 400 {lab=GA}
N 300 400 300 450 {lab=GA}
N 300 400 380 400 {lab=GA}
C {lab_wire.sym} 360 400 0 0 {name=l2 sig_type=std_logic lab=GA}
N 340 200 380 200 {lab=GA}
N 340 320 380 320 {lab=GA}
N 380 200 380 260 {lab=GA}
N 380 260 380 320 {lab=GA}
N 380 320 380 400 {lab=GA}
N 300 480 220 480 {lab=VSS}
N 220 480 220 560 {lab=VSS}
N 300 510 300 560 {lab=VSS}
T {2 x L20 stack,
diode at 6 nA} 160 230 0 1 0.25 0.25 {layer=8}
T {6 nA sink, W/L 0.4
keeps VCTL low} 200 420 0 1 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 260 0 0 {name=MA
L=5
W=1
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 260 0 1 {name=MB
L=5
W=1
nf=1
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
N 380 260 500 260 {lab=GA}
N 540 230 540 180 {lab=S}
N 540 180 540 100 {lab=S}
N 540 260 650 260 {lab=S}
N 650 260 650 180 {lab=S}
N 650 180 540 180 {lab=S}
N 540 290 540 360 {lab=X}
N 540 360 720 360 {lab=X}
N 720 360 720 100 {lab=X}
N 940 260 1060 260 {lab=GB}
N 900 230 900 180 {lab=X}
N 900 180 900 100 {lab=X}
N 900 260 790 260 {lab=X}
N 790 260 790 180 {lab=X}
N 790 180 900 180 {lab=X}
N 900 290 900 420 {lab=S}
N 900 420 440 420 {lab=S}
N 440 420 440 100 {lab=S}
T {W/L 0.2, triode near Vds 0} 560 430 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 200 0 0 {name=DB2
L=20
W=0.42
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 320 0 0 {name=DB1
L=20
W=0.42
nf=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 480 0 0 {name=NB
L=5
W=2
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
N 1140 170 1140 100 {lab=X}
N 1140 200 1260 200 {lab=X}
N 1260 200 1260 100 {lab=X}
N 1140 320 1260 320 {lab=X}
N 1260 320 1260 200 {lab=X}
N 1140 230 1140 290 {lab=DB}
C {lab_wire.sym} 1140 260 0 1 {name=l3 sig_type=std_logic lab=DB}
N 1140 350 1140 400 {lab=GB}
N 1140 400 1140 450 {lab=GB}
N 1060 400 1140 400 {lab=GB}
C {lab_wire.sym} 1080 400 0 1 {name=l4 sig_type=std_logic lab=GB}
N 1100 200 1060 200 {lab=GB}
N 1100 320 1060 320 {lab=GB}
N 1060 200 1060 260 {lab=GB}
N 1060 260 1060 320 {lab=GB}
N 1060 320 1060 400 {lab=GB}
N 1140 480 1220 480 {lab=VSS}
N 1220 480 1220 560 {lab=VSS}
N 1140 510 1140 560 {lab=VSS}
T {mirror of the S side} 1280 240 0 0 0.25 0.25 {layer=8}
