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
T {typed out by xschem/draw.py} 0 -60 0 0 0.25 0.25 {layer=8}
T {ports} 0 20 0 0 0.5 0.5 {layer=4}
C {iopin.sym} 60 100 0 0 {name=p1 lab=S}
C {iopin.sym} 60 140 0 0 {name=p2 lab=X}
C {ipin.sym} 60 180 0 0 {name=p3 lab=VCTL}
C {iopin.sym} 60 220 0 0 {name=p4 lab=VDD}
C {iopin.sym} 60 260 0 0 {name=p5 lab=VSS}
T {loads} 300 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=MA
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
N 420 130 420 150 {lab=X}
C {lab_pin.sym} 420 150 0 1 {name=l1 sig_type=std_logic lab=X}
N 420 70 420 50 {lab=S}
C {lab_pin.sym} 420 50 0 1 {name=l2 sig_type=std_logic lab=S}
C {lab_pin.sym} 380 100 0 0 {name=l3 sig_type=std_logic lab=GA}
N 420 100 530 100 {lab=S}
C {lab_pin.sym} 530 100 0 1 {name=l4 sig_type=std_logic lab=S}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MB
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
N 420 330 420 350 {lab=S}
C {lab_pin.sym} 420 350 0 1 {name=l5 sig_type=std_logic lab=S}
N 420 270 420 250 {lab=X}
C {lab_pin.sym} 420 250 0 1 {name=l6 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 300 0 0 {name=l7 sig_type=std_logic lab=GB}
N 420 300 530 300 {lab=X}
C {lab_pin.sym} 530 300 0 1 {name=l8 sig_type=std_logic lab=X}
T {W/L 0.2, triode near Vds 0} 310 370 0 0 0.25 0.25 {layer=8}
T {gate diodes} 740 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 100 0 0 {name=DA1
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
N 860 130 860 150 {lab=GA}
C {lab_pin.sym} 860 150 0 1 {name=l9 sig_type=std_logic lab=GA}
N 860 70 860 50 {lab=DA}
C {lab_pin.sym} 860 50 0 1 {name=l10 sig_type=std_logic lab=DA}
C {lab_pin.sym} 820 100 0 0 {name=l11 sig_type=std_logic lab=GA}
N 860 100 970 100 {lab=S}
C {lab_pin.sym} 970 100 0 1 {name=l12 sig_type=std_logic lab=S}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 300 0 0 {name=DA2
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
N 860 330 860 350 {lab=DA}
C {lab_pin.sym} 860 350 0 1 {name=l13 sig_type=std_logic lab=DA}
N 860 270 860 250 {lab=S}
C {lab_pin.sym} 860 250 0 1 {name=l14 sig_type=std_logic lab=S}
C {lab_pin.sym} 820 300 0 0 {name=l15 sig_type=std_logic lab=GA}
N 860 300 970 300 {lab=S}
C {lab_pin.sym} 970 300 0 1 {name=l16 sig_type=std_logic lab=S}
T {2 x L20 stack, diode at 6 nA} 750 370 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 100 0 0 {name=DB1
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
N 1300 130 1300 150 {lab=GB}
C {lab_pin.sym} 1300 150 0 1 {name=l17 sig_type=std_logic lab=GB}
N 1300 70 1300 50 {lab=DB}
C {lab_pin.sym} 1300 50 0 1 {name=l18 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1260 100 0 0 {name=l19 sig_type=std_logic lab=GB}
N 1300 100 1410 100 {lab=X}
C {lab_pin.sym} 1410 100 0 1 {name=l20 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 300 0 0 {name=DB2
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
N 1300 330 1300 350 {lab=DB}
C {lab_pin.sym} 1300 350 0 1 {name=l21 sig_type=std_logic lab=DB}
N 1300 270 1300 250 {lab=X}
C {lab_pin.sym} 1300 250 0 1 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} 1260 300 0 0 {name=l23 sig_type=std_logic lab=GB}
N 1300 300 1410 300 {lab=X}
C {lab_pin.sym} 1410 300 0 1 {name=l24 sig_type=std_logic lab=X}
T {mirror of the A side} 1190 370 0 0 0.25 0.25 {layer=8}
T {gate sinks} 1620 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 100 0 0 {name=NA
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
N 1740 70 1740 50 {lab=GA}
C {lab_pin.sym} 1740 50 0 1 {name=l25 sig_type=std_logic lab=GA}
N 1740 130 1740 150 {lab=VSS}
C {lab_pin.sym} 1740 150 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 100 0 0 {name=l27 sig_type=std_logic lab=VCTL}
N 1740 100 1850 100 {lab=VSS}
C {lab_pin.sym} 1850 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 300 0 0 {name=NB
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
N 1740 270 1740 250 {lab=GB}
C {lab_pin.sym} 1740 250 0 1 {name=l29 sig_type=std_logic lab=GB}
N 1740 330 1740 350 {lab=VSS}
C {lab_pin.sym} 1740 350 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 300 0 0 {name=l31 sig_type=std_logic lab=VCTL}
N 1740 300 1850 300 {lab=VSS}
C {lab_pin.sym} 1850 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {6 nA sink, W/L 0.4 keeps VCTL low} 1630 370 0 0 0.25 0.25 {layer=8}
