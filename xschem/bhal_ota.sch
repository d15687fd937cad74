v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bhal_ota.sch  degenerated transconductor for the gm-C filter
------------------------------------------------------------} 0 -160 0 0 0.4 0.4 {}
T {typed out by xschem/draw.py} 0 -60 0 0 0.25 0.25 {layer=8}
T {ports} 0 20 0 0 0.5 0.5 {layer=4}
C {iopin.sym} 60 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 140 0 0 {name=p2 lab=VSS}
C {ipin.sym} 60 180 0 0 {name=p3 lab=INP}
C {ipin.sym} 60 220 0 0 {name=p4 lab=INN}
C {opin.sym} 60 260 0 0 {name=p5 lab=OUT}
C {ipin.sym} 60 300 0 0 {name=p6 lab=VBP}
C {ipin.sym} 60 340 0 0 {name=p7 lab=VBPC}
C {ipin.sym} 60 380 0 0 {name=p8 lab=VBNC}
C {ipin.sym} 60 420 0 0 {name=p9 lab=VCTL}
T {tails} 300 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=T1A
L=14
W=7.5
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
N 420 130 420 150 {lab=SP}
C {lab_pin.sym} 420 150 0 1 {name=l1 sig_type=std_logic lab=SP}
N 420 70 420 50 {lab=VDD}
C {lab_pin.sym} 420 50 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l3 sig_type=std_logic lab=VBP}
N 420 100 530 100 {lab=VDD}
C {lab_pin.sym} 530 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=T1B
L=14
W=7.5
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
N 420 330 420 350 {lab=SP}
C {lab_pin.sym} 420 350 0 1 {name=l5 sig_type=std_logic lab=SP}
N 420 270 420 250 {lab=VDD}
C {lab_pin.sym} 420 250 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l7 sig_type=std_logic lab=VBP}
N 420 300 530 300 {lab=VDD}
C {lab_pin.sym} 530 300 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=T2A
L=14
W=7.5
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
N 420 530 420 550 {lab=SN}
C {lab_pin.sym} 420 550 0 1 {name=l9 sig_type=std_logic lab=SN}
N 420 470 420 450 {lab=VDD}
C {lab_pin.sym} 420 450 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 500 0 0 {name=l11 sig_type=std_logic lab=VBP}
N 420 500 530 500 {lab=VDD}
C {lab_pin.sym} 530 500 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=T2B
L=14
W=7.5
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
N 420 730 420 750 {lab=SN}
C {lab_pin.sym} 420 750 0 1 {name=l13 sig_type=std_logic lab=SN}
N 420 670 420 650 {lab=VDD}
C {lab_pin.sym} 420 650 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 700 0 0 {name=l15 sig_type=std_logic lab=VBP}
N 420 700 530 700 {lab=VDD}
C {lab_pin.sym} 530 700 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {2 units of 7.5/14, WL 210 um2} 310 770 0 0 0.25 0.25 {layer=8}
T {input pair} 740 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 100 0 0 {name=M1
L=4.8
W=48
nf=4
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
N 860 130 860 150 {lab=D1}
C {lab_pin.sym} 860 150 0 1 {name=l17 sig_type=std_logic lab=D1}
N 860 70 860 50 {lab=SP}
C {lab_pin.sym} 860 50 0 1 {name=l18 sig_type=std_logic lab=SP}
C {lab_pin.sym} 820 100 0 0 {name=l19 sig_type=std_logic lab=INP}
N 860 100 970 100 {lab=SP}
C {lab_pin.sym} 970 100 0 1 {name=l20 sig_type=std_logic lab=SP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 300 0 0 {name=M2
L=4.8
W=48
nf=4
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
N 860 330 860 350 {lab=D2}
C {lab_pin.sym} 860 350 0 1 {name=l21 sig_type=std_logic lab=D2}
N 860 270 860 250 {lab=SN}
C {lab_pin.sym} 860 250 0 1 {name=l22 sig_type=std_logic lab=SN}
C {lab_pin.sym} 820 300 0 0 {name=l23 sig_type=std_logic lab=INN}
N 860 300 970 300 {lab=SN}
C {lab_pin.sym} 970 300 0 1 {name=l24 sig_type=std_logic lab=SN}
T {W/L 10 lifts SP for the load gates} 750 370 0 0 0.25 0.25 {layer=8}
T {wells at own sources} 750 390 0 0 0.25 0.25 {layer=8}
T {degeneration} 1180 0 0 0 0.5 0.5 {layer=4}
C {bhal_load.sym} 1280 120 0 0 {name=XL1}
C {lab_pin.sym} 1190 110 0 0 {name=l25 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1370 120 0 1 {name=l26 sig_type=std_logic lab=X}
C {lab_pin.sym} 1190 130 0 0 {name=l27 sig_type=std_logic lab=VCTL}
N 1280 60 1280 40 {lab=VDD}
C {lab_pin.sym} 1280 40 0 1 {name=l28 sig_type=std_logic lab=VDD}
N 1280 180 1280 200 {lab=VSS}
C {lab_pin.sym} 1280 200 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {bhal_load.sym} 1280 320 0 0 {name=XL2}
C {lab_pin.sym} 1190 310 0 0 {name=l30 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1370 320 0 1 {name=l31 sig_type=std_logic lab=X}
C {lab_pin.sym} 1190 330 0 0 {name=l32 sig_type=std_logic lab=VCTL}
N 1280 260 1280 240 {lab=VDD}
C {lab_pin.sym} 1280 240 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 1280 380 1280 400 {lab=VSS}
C {lab_pin.sym} 1280 400 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {SP to SN resistance sets gm} 1210 415 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 540 0 0 {name=CX1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 1280 510 1280 490 {lab=X}
C {lab_pin.sym} 1280 490 0 1 {name=l35 sig_type=std_logic lab=X}
N 1280 570 1280 590 {lab=VSS}
C {lab_pin.sym} 1280 590 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 540 0 0 {name=CX2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 1400 510 1400 490 {lab=X}
C {lab_pin.sym} 1400 490 0 1 {name=l97 sig_type=std_logic lab=X}
N 1400 570 1400 590 {lab=VSS}
C {lab_pin.sym} 1400 590 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {2 x 1 pF shunts X at 1 MHz} 1190 610 0 0 0.25 0.25 {layer=8}
T {input mirrors} 1620 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 100 0 0 {name=N1C
L=2
W=5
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
N 1740 70 1740 50 {lab=D1}
C {lab_pin.sym} 1740 50 0 1 {name=l37 sig_type=std_logic lab=D1}
N 1740 130 1740 150 {lab=C1}
C {lab_pin.sym} 1740 150 0 1 {name=l38 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1700 100 0 0 {name=l39 sig_type=std_logic lab=VBNC}
N 1740 100 1850 100 {lab=VSS}
C {lab_pin.sym} 1850 100 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {cascode, Vds of N1 equals N4} 1630 170 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 300 0 0 {name=N1
L=10
W=20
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
N 1740 270 1740 250 {lab=C1}
C {lab_pin.sym} 1740 250 0 1 {name=l41 sig_type=std_logic lab=C1}
N 1740 330 1740 350 {lab=VSS}
C {lab_pin.sym} 1740 350 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 300 0 0 {name=l43 sig_type=std_logic lab=D1}
N 1740 300 1850 300 {lab=VSS}
C {lab_pin.sym} 1850 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {W/L 2, low Vgs for input Vsd at fs hot} 1630 370 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 100 0 0 {name=N2C
L=2
W=5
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
N 2180 70 2180 50 {lab=D2}
C {lab_pin.sym} 2180 50 0 1 {name=l45 sig_type=std_logic lab=D2}
N 2180 130 2180 150 {lab=C2}
C {lab_pin.sym} 2180 150 0 1 {name=l46 sig_type=std_logic lab=C2}
C {lab_pin.sym} 2140 100 0 0 {name=l47 sig_type=std_logic lab=VBNC}
N 2180 100 2290 100 {lab=VSS}
C {lab_pin.sym} 2290 100 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 300 0 0 {name=N2
L=10
W=20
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
N 2180 270 2180 250 {lab=C2}
C {lab_pin.sym} 2180 250 0 1 {name=l49 sig_type=std_logic lab=C2}
N 2180 330 2180 350 {lab=VSS}
C {lab_pin.sym} 2180 350 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 300 0 0 {name=l51 sig_type=std_logic lab=D2}
N 2180 300 2290 300 {lab=VSS}
C {lab_pin.sym} 2290 300 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {cross mirror} 2500 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 100 0 0 {name=N3C
L=2
W=5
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
N 2620 70 2620 50 {lab=P1}
C {lab_pin.sym} 2620 50 0 1 {name=l53 sig_type=std_logic lab=P1}
N 2620 130 2620 150 {lab=C3}
C {lab_pin.sym} 2620 150 0 1 {name=l54 sig_type=std_logic lab=C3}
C {lab_pin.sym} 2580 100 0 0 {name=l55 sig_type=std_logic lab=VBNC}
N 2620 100 2730 100 {lab=VSS}
C {lab_pin.sym} 2730 100 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 300 0 0 {name=N3
L=10
W=20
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
N 2620 270 2620 250 {lab=C3}
C {lab_pin.sym} 2620 250 0 1 {name=l57 sig_type=std_logic lab=C3}
N 2620 330 2620 350 {lab=VSS}
C {lab_pin.sym} 2620 350 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 300 0 0 {name=l59 sig_type=std_logic lab=D2}
N 2620 300 2730 300 {lab=VSS}
C {lab_pin.sym} 2730 300 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {copy of D2 into P1} 2510 370 0 0 0.25 0.25 {layer=8}
T {pmos mirror} 2940 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 3040 100 0 0 {name=P1
L=14
W=14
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
N 3060 130 3060 150 {lab=PD}
C {lab_pin.sym} 3060 150 0 1 {name=l61 sig_type=std_logic lab=PD}
N 3060 70 3060 50 {lab=VDD}
C {lab_pin.sym} 3060 50 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 100 0 0 {name=l63 sig_type=std_logic lab=P1}
N 3060 100 3170 100 {lab=VDD}
C {lab_pin.sym} 3170 100 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {WL 196 um2, matches tails} 2950 170 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3040 300 0 0 {name=P1C
L=2
W=5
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
N 3060 330 3060 350 {lab=P1}
C {lab_pin.sym} 3060 350 0 1 {name=l65 sig_type=std_logic lab=P1}
N 3060 270 3060 250 {lab=PD}
C {lab_pin.sym} 3060 250 0 1 {name=l66 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3020 300 0 0 {name=l67 sig_type=std_logic lab=VBPC}
N 3060 300 3170 300 {lab=VDD}
C {lab_pin.sym} 3170 300 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {cascode, Vds of P1 equals P2} 2950 370 0 0 0.25 0.25 {layer=8}
T {output} 3380 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 3480 100 0 0 {name=P2
L=14
W=14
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
N 3500 130 3500 150 {lab=PC}
C {lab_pin.sym} 3500 150 0 1 {name=l69 sig_type=std_logic lab=PC}
N 3500 70 3500 50 {lab=VDD}
C {lab_pin.sym} 3500 50 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3460 100 0 0 {name=l71 sig_type=std_logic lab=P1}
N 3500 100 3610 100 {lab=VDD}
C {lab_pin.sym} 3610 100 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3480 300 0 0 {name=P3
L=2
W=5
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
N 3500 330 3500 350 {lab=OUT}
C {lab_pin.sym} 3500 350 0 1 {name=l73 sig_type=std_logic lab=OUT}
N 3500 270 3500 250 {lab=PC}
C {lab_pin.sym} 3500 250 0 1 {name=l74 sig_type=std_logic lab=PC}
C {lab_pin.sym} 3460 300 0 0 {name=l75 sig_type=std_logic lab=VBPC}
N 3500 300 3610 300 {lab=VDD}
C {lab_pin.sym} 3610 300 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3480 500 0 0 {name=N4C
L=2
W=5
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
N 3500 470 3500 450 {lab=OUT}
C {lab_pin.sym} 3500 450 0 1 {name=l77 sig_type=std_logic lab=OUT}
N 3500 530 3500 550 {lab=NC}
C {lab_pin.sym} 3500 550 0 1 {name=l78 sig_type=std_logic lab=NC}
C {lab_pin.sym} 3460 500 0 0 {name=l79 sig_type=std_logic lab=VBNC}
N 3500 500 3610 500 {lab=VSS}
C {lab_pin.sym} 3610 500 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3480 700 0 0 {name=N4
L=10
W=20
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
N 3500 670 3500 650 {lab=NC}
C {lab_pin.sym} 3500 650 0 1 {name=l81 sig_type=std_logic lab=NC}
N 3500 730 3500 750 {lab=VSS}
C {lab_pin.sym} 3500 750 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3460 700 0 0 {name=l83 sig_type=std_logic lab=D1}
N 3500 700 3610 700 {lab=VSS}
C {lab_pin.sym} 3610 700 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {cascoded output, D2 minus D1 current} 3390 770 0 0 0.25 0.25 {layer=8}
