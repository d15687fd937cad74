v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bhal_bias.sch  trimmed bias currents and cascode voltages
------------------------------------------------------------} 0 -160 0 0 0.4 0.4 {}
T {typed out by xschem/draw.py} 0 -60 0 0 0.25 0.25 {layer=8}
T {ports} 0 20 0 0 0.5 0.5 {layer=4}
C {iopin.sym} 60 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 140 0 0 {name=p2 lab=VSS}
C {ipin.sym} 60 180 0 0 {name=p3 lab=IREF}
C {ipin.sym} 60 220 0 0 {name=p4 lab=TRIM3}
C {ipin.sym} 60 260 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} 60 300 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} 60 340 0 0 {name=p7 lab=TRIM0}
C {opin.sym} 60 380 0 0 {name=p8 lab=VBP}
C {opin.sym} 60 420 0 0 {name=p9 lab=VBPC}
C {opin.sym} 60 460 0 0 {name=p10 lab=VBNC}
C {opin.sym} 60 500 0 0 {name=p11 lab=VBN}
T {reference} 300 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MCI[44:0]
L=2
W=1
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
N 420 70 420 50 {lab=IREF}
C {lab_pin.sym} 420 50 0 1 {name=l1 sig_type=std_logic lab=IREF}
N 420 130 420 150 {lab=NI}
C {lab_pin.sym} 420 150 0 1 {name=l2 sig_type=std_logic lab=NI}
C {lab_pin.sym} 380 100 0 0 {name=l3 sig_type=std_logic lab=VBNC}
N 420 100 530 100 {lab=VSS}
C {lab_pin.sym} 530 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {cascode units, Vds of MI equals MO} 310 170 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MI[44:0]
L=16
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
N 420 270 420 250 {lab=NI}
C {lab_pin.sym} 420 250 0 1 {name=l5 sig_type=std_logic lab=NI}
N 420 330 420 350 {lab=VSS}
C {lab_pin.sym} 420 350 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l7 sig_type=std_logic lab=IREF}
N 420 300 530 300 {lab=VSS}
C {lab_pin.sym} 530 300 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {45 units of 2/16, 6 nA each} 310 370 0 0 0.25 0.25 {layer=8}
T {VBP sink} 740 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 100 0 0 {name=MC0[37:0]
L=2
W=1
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
N 860 70 860 50 {lab=VBP}
C {lab_pin.sym} 860 50 0 1 {name=l9 sig_type=std_logic lab=VBP}
N 860 130 860 150 {lab=O0}
C {lab_pin.sym} 860 150 0 1 {name=l10 sig_type=std_logic lab=O0}
C {lab_pin.sym} 820 100 0 0 {name=l11 sig_type=std_logic lab=VBNC}
N 860 100 970 100 {lab=VSS}
C {lab_pin.sym} 970 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 300 0 0 {name=MO0[37:0]
L=16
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
N 860 270 860 250 {lab=O0}
C {lab_pin.sym} 860 250 0 1 {name=l13 sig_type=std_logic lab=O0}
N 860 330 860 350 {lab=VSS}
C {lab_pin.sym} 860 350 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l15 sig_type=std_logic lab=IREF}
N 860 300 970 300 {lab=VSS}
C {lab_pin.sym} 970 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {38 units, base current before trim} 750 370 0 0 0.25 0.25 {layer=8}
T {trim segments} 1180 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1280 100 0 0 {name=MS1
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1300 70 1300 50 {lab=VBP}
C {lab_pin.sym} 1300 50 0 1 {name=l17 sig_type=std_logic lab=VBP}
N 1300 130 1300 150 {lab=S1}
C {lab_pin.sym} 1300 150 0 1 {name=l18 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1260 100 0 0 {name=l19 sig_type=std_logic lab=TRIM0}
N 1300 100 1410 100 {lab=VSS}
C {lab_pin.sym} 1410 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {switch, Ron small against unit} 1190 170 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 300 0 0 {name=MC1
L=2
W=1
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
N 1300 270 1300 250 {lab=S1}
C {lab_pin.sym} 1300 250 0 1 {name=l21 sig_type=std_logic lab=S1}
N 1300 330 1300 350 {lab=O1}
C {lab_pin.sym} 1300 350 0 1 {name=l22 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1260 300 0 0 {name=l23 sig_type=std_logic lab=VBNC}
N 1300 300 1410 300 {lab=VSS}
C {lab_pin.sym} 1410 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 500 0 0 {name=MO1
L=16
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
N 1300 470 1300 450 {lab=O1}
C {lab_pin.sym} 1300 450 0 1 {name=l25 sig_type=std_logic lab=O1}
N 1300 530 1300 550 {lab=VSS}
C {lab_pin.sym} 1300 550 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 500 0 0 {name=l27 sig_type=std_logic lab=IREF}
N 1300 500 1410 500 {lab=VSS}
C {lab_pin.sym} 1410 500 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {1 unit, binary weight} 1190 570 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1720 100 0 0 {name=MS2
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1740 70 1740 50 {lab=VBP}
C {lab_pin.sym} 1740 50 0 1 {name=l29 sig_type=std_logic lab=VBP}
N 1740 130 1740 150 {lab=S2}
C {lab_pin.sym} 1740 150 0 1 {name=l30 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1700 100 0 0 {name=l31 sig_type=std_logic lab=TRIM1}
N 1740 100 1850 100 {lab=VSS}
C {lab_pin.sym} 1850 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 300 0 0 {name=MC2[1:0]
L=2
W=1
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
N 1740 270 1740 250 {lab=S2}
C {lab_pin.sym} 1740 250 0 1 {name=l33 sig_type=std_logic lab=S2}
N 1740 330 1740 350 {lab=O2}
C {lab_pin.sym} 1740 350 0 1 {name=l34 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1700 300 0 0 {name=l35 sig_type=std_logic lab=VBNC}
N 1740 300 1850 300 {lab=VSS}
C {lab_pin.sym} 1850 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 500 0 0 {name=MO2[1:0]
L=16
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
N 1740 470 1740 450 {lab=O2}
C {lab_pin.sym} 1740 450 0 1 {name=l37 sig_type=std_logic lab=O2}
N 1740 530 1740 550 {lab=VSS}
C {lab_pin.sym} 1740 550 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 500 0 0 {name=l39 sig_type=std_logic lab=IREF}
N 1740 500 1850 500 {lab=VSS}
C {lab_pin.sym} 1850 500 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {2 units, binary weight} 1630 570 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2160 100 0 0 {name=MS3
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2180 70 2180 50 {lab=VBP}
C {lab_pin.sym} 2180 50 0 1 {name=l41 sig_type=std_logic lab=VBP}
N 2180 130 2180 150 {lab=S3}
C {lab_pin.sym} 2180 150 0 1 {name=l42 sig_type=std_logic lab=S3}
C {lab_pin.sym} 2140 100 0 0 {name=l43 sig_type=std_logic lab=TRIM2}
N 2180 100 2290 100 {lab=VSS}
C {lab_pin.sym} 2290 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 300 0 0 {name=MC3[3:0]
L=2
W=1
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
N 2180 270 2180 250 {lab=S3}
C {lab_pin.sym} 2180 250 0 1 {name=l45 sig_type=std_logic lab=S3}
N 2180 330 2180 350 {lab=O3}
C {lab_pin.sym} 2180 350 0 1 {name=l46 sig_type=std_logic lab=O3}
C {lab_pin.sym} 2140 300 0 0 {name=l47 sig_type=std_logic lab=VBNC}
N 2180 300 2290 300 {lab=VSS}
C {lab_pin.sym} 2290 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 500 0 0 {name=MO3[3:0]
L=16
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
N 2180 470 2180 450 {lab=O3}
C {lab_pin.sym} 2180 450 0 1 {name=l49 sig_type=std_logic lab=O3}
N 2180 530 2180 550 {lab=VSS}
C {lab_pin.sym} 2180 550 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 500 0 0 {name=l51 sig_type=std_logic lab=IREF}
N 2180 500 2290 500 {lab=VSS}
C {lab_pin.sym} 2290 500 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {4 units, binary weight} 2070 570 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=MS4
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2620 70 2620 50 {lab=VBP}
C {lab_pin.sym} 2620 50 0 1 {name=l53 sig_type=std_logic lab=VBP}
N 2620 130 2620 150 {lab=S4}
C {lab_pin.sym} 2620 150 0 1 {name=l54 sig_type=std_logic lab=S4}
C {lab_pin.sym} 2580 100 0 0 {name=l55 sig_type=std_logic lab=TRIM3}
N 2620 100 2730 100 {lab=VSS}
C {lab_pin.sym} 2730 100 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 300 0 0 {name=MC4[7:0]
L=2
W=1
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
N 2620 270 2620 250 {lab=S4}
C {lab_pin.sym} 2620 250 0 1 {name=l57 sig_type=std_logic lab=S4}
N 2620 330 2620 350 {lab=O4}
C {lab_pin.sym} 2620 350 0 1 {name=l58 sig_type=std_logic lab=O4}
C {lab_pin.sym} 2580 300 0 0 {name=l59 sig_type=std_logic lab=VBNC}
N 2620 300 2730 300 {lab=VSS}
C {lab_pin.sym} 2730 300 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 500 0 0 {name=MO4[7:0]
L=16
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
N 2620 470 2620 450 {lab=O4}
C {lab_pin.sym} 2620 450 0 1 {name=l61 sig_type=std_logic lab=O4}
N 2620 530 2620 550 {lab=VSS}
C {lab_pin.sym} 2620 550 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 500 0 0 {name=l63 sig_type=std_logic lab=IREF}
N 2620 500 2730 500 {lab=VSS}
C {lab_pin.sym} 2730 500 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {8 units, binary weight} 2510 570 0 0 0.25 0.25 {layer=8}
T {VBP diode} 2940 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 3040 100 0 0 {name=PDA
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
N 3060 130 3060 150 {lab=VBP}
C {lab_pin.sym} 3060 150 0 1 {name=l65 sig_type=std_logic lab=VBP}
N 3060 70 3060 50 {lab=VDD}
C {lab_pin.sym} 3060 50 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 100 0 0 {name=l67 sig_type=std_logic lab=VBP}
N 3060 100 3170 100 {lab=VDD}
C {lab_pin.sym} 3170 100 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3040 300 0 0 {name=PDB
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
N 3060 330 3060 350 {lab=VBP}
C {lab_pin.sym} 3060 350 0 1 {name=l69 sig_type=std_logic lab=VBP}
N 3060 270 3060 250 {lab=VDD}
C {lab_pin.sym} 3060 250 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 300 0 0 {name=l71 sig_type=std_logic lab=VBP}
N 3060 300 3170 300 {lab=VDD}
C {lab_pin.sym} 3170 300 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {2 units, as each OTA tail} 2950 370 0 0 0.25 0.25 {layer=8}
T {cascode bias} 3380 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3480 500 0 0 {name=NPC[10:0]
L=16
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
N 3500 470 3500 450 {lab=VBPC}
C {lab_pin.sym} 3500 450 0 1 {name=l73 sig_type=std_logic lab=VBPC}
N 3500 530 3500 550 {lab=VSS}
C {lab_pin.sym} 3500 550 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3460 500 0 0 {name=l75 sig_type=std_logic lab=IREF}
N 3500 500 3610 500 {lab=VSS}
C {lab_pin.sym} 3610 500 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {11 units, 66 nA} 3390 570 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3480 300 0 0 {name=DPC1
L=20
W=1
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
N 3500 330 3500 350 {lab=VBPC}
C {lab_pin.sym} 3500 350 0 1 {name=l77 sig_type=std_logic lab=VBPC}
N 3500 270 3500 250 {lab=DP}
C {lab_pin.sym} 3500 250 0 1 {name=l78 sig_type=std_logic lab=DP}
C {lab_pin.sym} 3460 300 0 0 {name=l79 sig_type=std_logic lab=VBPC}
N 3500 300 3610 300 {lab=VDD}
C {lab_pin.sym} 3610 300 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3480 100 0 0 {name=DPC2
L=20
W=1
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
N 3500 130 3500 150 {lab=DP}
C {lab_pin.sym} 3500 150 0 1 {name=l81 sig_type=std_logic lab=DP}
N 3500 70 3500 50 {lab=VDD}
C {lab_pin.sym} 3500 50 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3460 100 0 0 {name=l83 sig_type=std_logic lab=VBPC}
N 3500 100 3610 100 {lab=VDD}
C {lab_pin.sym} 3610 100 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {2 x L20 stack, VDD - 1.25 V} 3390 170 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 3920 100 0 0 {name=PN2
L=20
W=1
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
N 3940 130 3940 150 {lab=QN}
C {lab_pin.sym} 3940 150 0 1 {name=l85 sig_type=std_logic lab=QN}
N 3940 70 3940 50 {lab=VDD}
C {lab_pin.sym} 3940 50 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3900 100 0 0 {name=l87 sig_type=std_logic lab=VBPC}
N 3940 100 4050 100 {lab=VDD}
C {lab_pin.sym} 4050 100 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3920 300 0 0 {name=PN1
L=20
W=1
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
N 3940 330 3940 350 {lab=VBNC}
C {lab_pin.sym} 3940 350 0 1 {name=l89 sig_type=std_logic lab=VBNC}
N 3940 270 3940 250 {lab=QN}
C {lab_pin.sym} 3940 250 0 1 {name=l90 sig_type=std_logic lab=QN}
C {lab_pin.sym} 3900 300 0 0 {name=l91 sig_type=std_logic lab=VBPC}
N 3940 300 4050 300 {lab=VDD}
C {lab_pin.sym} 4050 300 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {copy of DPC stack, no loop via VBP} 3830 370 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3920 500 0 0 {name=DNC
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 3940 470 3940 450 {lab=VBNC}
C {lab_pin.sym} 3940 450 0 1 {name=l93 sig_type=std_logic lab=VBNC}
N 3940 530 3940 550 {lab=VSS}
C {lab_pin.sym} 3940 550 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3900 500 0 0 {name=l95 sig_type=std_logic lab=VBNC}
N 3940 500 4050 500 {lab=VSS}
C {lab_pin.sym} 4050 500 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {narrow diode sets VBNC} 3830 570 0 0 0.25 0.25 {layer=8}
T {VBNC is fed from IREF alone, so the cascoded
mirror cannot hold itself off at power-up} 3830 700 0 0 0.25 0.25 {layer=8}
T {level shift} 4260 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 4360 100 0 0 {name=PV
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
N 4380 130 4380 150 {lab=VBN}
C {lab_pin.sym} 4380 150 0 1 {name=l97 sig_type=std_logic lab=VBN}
N 4380 70 4380 50 {lab=VDD}
C {lab_pin.sym} 4380 50 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4340 100 0 0 {name=l99 sig_type=std_logic lab=VBP}
N 4380 100 4490 100 {lab=VDD}
C {lab_pin.sym} 4490 100 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {quarter of PD, 70 nA} 4270 170 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4360 300 0 0 {name=DVN[7:0]
L=16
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
N 4380 270 4380 250 {lab=VBN}
C {lab_pin.sym} 4380 250 0 1 {name=l101 sig_type=std_logic lab=VBN}
N 4380 330 4380 350 {lab=VSS}
C {lab_pin.sym} 4380 350 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4340 300 0 0 {name=l103 sig_type=std_logic lab=VBN}
N 4380 300 4490 300 {lab=VSS}
C {lab_pin.sym} 4490 300 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {8 units, VBN for follower sinks} 4270 370 0 0 0.25 0.25 {layer=8}
