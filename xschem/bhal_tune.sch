v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bhal_tune.sch  fine step of the bias current
------------------------------------------------------------} 0 -240 0 0 0.4 0.4 {}
T {pass device} 180 -80 0 0 0.5 0.5 {layer=4}
T {fine bits} 1140 -80 0 0 0.5 0.5 {layer=4}

C {iopin.sym} 40 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 1000 0 1 {name=p2 lab=VSS}
C {ipin.sym} 100 400 0 0 {name=p3 lab=IIN}
C {opin.sym} 2060 860 0 0 {name=p4 lab=IOUT}
C {ipin.sym} 740 120 0 0 {name=p5 lab=F3}
C {ipin.sym} 1040 120 0 0 {name=p6 lab=F2}
C {ipin.sym} 1340 120 0 0 {name=p7 lab=F1}
C {ipin.sym} 1640 120 0 0 {name=p8 lab=F0}

N 40 0 800 0 {lab=VDD}
N 800 0 1100 0 {lab=VDD}
N 1100 0 1400 0 {lab=VDD}
N 1400 0 1700 0 {lab=VDD}
N 40 1000 160 1000 {lab=VSS}
N 160 1000 430 1000 {lab=VSS}
N 430 1000 910 1000 {lab=VSS}
N 910 1000 1210 1000 {lab=VSS}
N 1210 1000 1510 1000 {lab=VSS}
N 1510 1000 1810 1000 {lab=VSS}
N 1810 1000 1900 1000 {lab=VSS}
N 320 860 800 860 {lab=IOUT}
N 800 860 1100 860 {lab=IOUT}
N 1100 860 1400 860 {lab=IOUT}
N 1400 860 1700 860 {lab=IOUT}
N 1700 860 1900 860 {lab=IOUT}
N 1900 860 2060 860 {lab=IOUT}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=MP[68:0]
L=16
W=0.5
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
N 100 400 160 400 {lab=IIN}
N 160 400 200 400 {lab=IIN}
N 200 400 320 400 {lab=IIN}
N 320 400 320 570 {lab=IIN}
N 280 600 200 600 {lab=IIN}
N 200 600 200 400 {lab=IIN}
N 320 600 430 600 {lab=VSS}
N 430 600 430 1000 {lab=VSS}
N 320 630 320 860 {lab=IOUT}
T {69 units of 0.5/16, lvt to hold
IIN low, L = 16 for matching.
A stack of four units is 1/276
of MP by area, about 1/256 at
tt with the stack's higher Vds} 450 400 0 0 0.25 0.25 {layer=8}
C {capa.sym} 160 470 0 0 {name=CWIIN
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
N 160 400 160 440 {lab=IIN}
N 160 500 160 1000 {lab=VSS}
T {wire-load estimate,
IIN across 129 gates} 140 520 0 1 0.25 0.25 {layer=8}
C {capa.sym} 1900 930 0 0 {name=CWIOUT
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
N 1900 860 1900 900 {lab=IOUT}
N 1900 960 1900 1000 {lab=VSS}
T {CWIOUT: wire-load estimate,
IOUT across the array} 1860 1030 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 120 0 0 {name=MS3
L=0.5
W=0.42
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
N 740 120 760 120 {lab=F3}
N 800 90 800 0 {lab=VDD}
N 800 150 800 210 {lab=S3}
C {lab_wire.sym} 800 180 0 0 {name=l1 sig_type=std_logic lab=S3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 240 0 0 {name=MF3_3[7:0]
L=16
W=0.5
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
C {lab_pin.sym} 760 240 0 0 {name=l2 sig_type=std_logic lab=IIN}
N 800 270 800 330 {lab=U3_2}
C {lab_wire.sym} 800 300 0 0 {name=l3 sig_type=std_logic lab=U3_2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 360 0 0 {name=MF3_2[7:0]
L=16
W=0.5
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
C {lab_pin.sym} 760 360 0 0 {name=l4 sig_type=std_logic lab=IIN}
N 800 390 800 450 {lab=U3_1}
C {lab_wire.sym} 800 420 0 0 {name=l5 sig_type=std_logic lab=U3_1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 480 0 0 {name=MF3_1[7:0]
L=16
W=0.5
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
C {lab_pin.sym} 760 480 0 0 {name=l6 sig_type=std_logic lab=IIN}
N 800 510 800 570 {lab=U3_0}
C {lab_wire.sym} 800 540 0 0 {name=l7 sig_type=std_logic lab=U3_0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 600 0 0 {name=MF3_0[7:0]
L=16
W=0.5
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
C {lab_pin.sym} 760 600 0 0 {name=l8 sig_type=std_logic lab=IIN}
N 800 630 800 860 {lab=IOUT}
N 800 120 910 120 {lab=VSS}
N 800 240 910 240 {lab=VSS}
N 800 360 910 360 {lab=VSS}
N 800 480 910 480 {lab=VSS}
N 800 600 910 600 {lab=VSS}
N 910 120 910 240 {lab=VSS}
N 910 240 910 360 {lab=VSS}
N 910 360 910 480 {lab=VSS}
N 910 480 910 600 {lab=VSS}
N 910 600 910 1000 {lab=VSS}
T {4 levels of 8 units,
8/256 of IIN} 720 1030 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 120 0 0 {name=MS2
L=0.5
W=0.42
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
N 1040 120 1060 120 {lab=F2}
N 1100 90 1100 0 {lab=VDD}
N 1100 150 1100 210 {lab=S2}
C {lab_wire.sym} 1100 180 0 0 {name=l9 sig_type=std_logic lab=S2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 240 0 0 {name=MF2_3[3:0]
L=16
W=0.5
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
C {lab_pin.sym} 1060 240 0 0 {name=l10 sig_type=std_logic lab=IIN}
N 1100 270 1100 330 {lab=U2_2}
C {lab_wire.sym} 1100 300 0 0 {name=l11 sig_type=std_logic lab=U2_2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 360 0 0 {name=MF2_2[3:0]
L=16
W=0.5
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
C {lab_pin.sym} 1060 360 0 0 {name=l12 sig_type=std_logic lab=IIN}
N 1100 390 1100 450 {lab=U2_1}
C {lab_wire.sym} 1100 420 0 0 {name=l13 sig_type=std_logic lab=U2_1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 480 0 0 {name=MF2_1[3:0]
L=16
W=0.5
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
C {lab_pin.sym} 1060 480 0 0 {name=l14 sig_type=std_logic lab=IIN}
N 1100 510 1100 570 {lab=U2_0}
C {lab_wire.sym} 1100 540 0 0 {name=l15 sig_type=std_logic lab=U2_0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 600 0 0 {name=MF2_0[3:0]
L=16
W=0.5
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
C {lab_pin.sym} 1060 600 0 0 {name=l16 sig_type=std_logic lab=IIN}
N 1100 630 1100 860 {lab=IOUT}
N 1100 120 1210 120 {lab=VSS}
N 1100 240 1210 240 {lab=VSS}
N 1100 360 1210 360 {lab=VSS}
N 1100 480 1210 480 {lab=VSS}
N 1100 600 1210 600 {lab=VSS}
N 1210 120 1210 240 {lab=VSS}
N 1210 240 1210 360 {lab=VSS}
N 1210 360 1210 480 {lab=VSS}
N 1210 480 1210 600 {lab=VSS}
N 1210 600 1210 1000 {lab=VSS}
T {4 levels of 4 units,
4/256 of IIN} 1020 1030 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 120 0 0 {name=MS1
L=0.5
W=0.42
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
N 1340 120 1360 120 {lab=F1}
N 1400 90 1400 0 {lab=VDD}
N 1400 150 1400 210 {lab=S1}
C {lab_wire.sym} 1400 180 0 0 {name=l17 sig_type=std_logic lab=S1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 240 0 0 {name=MF1_3[1:0]
L=16
W=0.5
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
C {lab_pin.sym} 1360 240 0 0 {name=l18 sig_type=std_logic lab=IIN}
N 1400 270 1400 330 {lab=U1_2}
C {lab_wire.sym} 1400 300 0 0 {name=l19 sig_type=std_logic lab=U1_2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 360 0 0 {name=MF1_2[1:0]
L=16
W=0.5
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
C {lab_pin.sym} 1360 360 0 0 {name=l20 sig_type=std_logic lab=IIN}
N 1400 390 1400 450 {lab=U1_1}
C {lab_wire.sym} 1400 420 0 0 {name=l21 sig_type=std_logic lab=U1_1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 480 0 0 {name=MF1_1[1:0]
L=16
W=0.5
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
C {lab_pin.sym} 1360 480 0 0 {name=l22 sig_type=std_logic lab=IIN}
N 1400 510 1400 570 {lab=U1_0}
C {lab_wire.sym} 1400 540 0 0 {name=l23 sig_type=std_logic lab=U1_0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 600 0 0 {name=MF1_0[1:0]
L=16
W=0.5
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
C {lab_pin.sym} 1360 600 0 0 {name=l24 sig_type=std_logic lab=IIN}
N 1400 630 1400 860 {lab=IOUT}
N 1400 120 1510 120 {lab=VSS}
N 1400 240 1510 240 {lab=VSS}
N 1400 360 1510 360 {lab=VSS}
N 1400 480 1510 480 {lab=VSS}
N 1400 600 1510 600 {lab=VSS}
N 1510 120 1510 240 {lab=VSS}
N 1510 240 1510 360 {lab=VSS}
N 1510 360 1510 480 {lab=VSS}
N 1510 480 1510 600 {lab=VSS}
N 1510 600 1510 1000 {lab=VSS}
T {4 levels of 2 units,
2/256 of IIN} 1320 1030 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 120 0 0 {name=MS0
L=0.5
W=0.42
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
N 1640 120 1660 120 {lab=F0}
N 1700 90 1700 0 {lab=VDD}
N 1700 150 1700 210 {lab=S0}
C {lab_wire.sym} 1700 180 0 0 {name=l25 sig_type=std_logic lab=S0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 240 0 0 {name=MF0_3
L=16
W=0.5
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
C {lab_pin.sym} 1660 240 0 0 {name=l26 sig_type=std_logic lab=IIN}
N 1700 270 1700 330 {lab=U0_2}
C {lab_wire.sym} 1700 300 0 0 {name=l27 sig_type=std_logic lab=U0_2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 360 0 0 {name=MF0_2
L=16
W=0.5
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
C {lab_pin.sym} 1660 360 0 0 {name=l28 sig_type=std_logic lab=IIN}
N 1700 390 1700 450 {lab=U0_1}
C {lab_wire.sym} 1700 420 0 0 {name=l29 sig_type=std_logic lab=U0_1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 480 0 0 {name=MF0_1
L=16
W=0.5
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
C {lab_pin.sym} 1660 480 0 0 {name=l30 sig_type=std_logic lab=IIN}
N 1700 510 1700 570 {lab=U0_0}
C {lab_wire.sym} 1700 540 0 0 {name=l31 sig_type=std_logic lab=U0_0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 600 0 0 {name=MF0_0
L=16
W=0.5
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
C {lab_pin.sym} 1660 600 0 0 {name=l32 sig_type=std_logic lab=IIN}
N 1700 630 1700 860 {lab=IOUT}
N 1700 120 1810 120 {lab=VSS}
N 1700 240 1810 240 {lab=VSS}
N 1700 360 1810 360 {lab=VSS}
N 1700 480 1810 480 {lab=VSS}
N 1700 600 1810 600 {lab=VSS}
N 1810 120 1810 240 {lab=VSS}
N 1810 240 1810 360 {lab=VSS}
N 1810 360 1810 480 {lab=VSS}
N 1810 480 1810 600 {lab=VSS}
N 1810 600 1810 1000 {lab=VSS}
T {4 levels of 1 unit,
1/256 of IIN} 1620 1030 0 0 0.25 0.25 {layer=8}

T {0.42/0.5 lvt switches: lvt
followers hold the stack top
near VDD - 0.6 V, L = 0.5
against leakage at 105 C.
An open switch leaves its
stack resting at IOUT, so a
step settles within 15 us} 1840 100 0 0 0.25 0.25 {layer=8}
T {IIN passes through MP, so IOUT = IIN at F = 0 up to junction leakage. Every stack shares MP's gate and source
and adds its share when its switch closes. IIN sits one VGS above IOUT, about 0.87 V at tt and 1.04 V at ss and -40 C.} 40 1140 0 0 0.25 0.25 {layer=8}
