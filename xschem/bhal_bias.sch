v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bhal_bias.sch  trimmed bias currents and cascode voltages
------------------------------------------------------------} 0 -240 0 0 0.4 0.4 {}
T {reference} 180 -80 0 0 0.5 0.5 {layer=4}
T {VBP sink} 500 -80 0 0 0.5 0.5 {layer=4}
T {trim segments} 1060 -80 0 0 0.5 0.5 {layer=4}
T {VBP diode} 1960 -80 0 0 0.5 0.5 {layer=4}
T {level shift} 2420 -80 0 0 0.5 0.5 {layer=4}
T {cascode bias} 2760 -80 0 0 0.5 0.5 {layer=4}

C {iopin.sym} 40 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 800 0 1 {name=p2 lab=VSS}
C {ipin.sym} 100 460 0 0 {name=p3 lab=IREF}
C {ipin.sym} 1660 400 0 0 {name=p4 lab=TRIM3}
C {ipin.sym} 1380 400 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} 1100 400 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} 820 400 0 0 {name=p7 lab=TRIM0}
C {opin.sym} 2360 360 0 0 {name=p8 lab=VBP}
C {opin.sym} 2860 520 0 0 {name=p9 lab=VBPC}
C {opin.sym} 3140 450 0 0 {name=p10 lab=VBNC}
C {opin.sym} 2580 450 0 0 {name=p11 lab=VBN}

N 40 0 2000 0 {lab=VDD}
N 2000 0 2110 0 {lab=VDD}
N 2110 0 2260 0 {lab=VDD}
N 2260 0 2370 0 {lab=VDD}
N 2370 0 2520 0 {lab=VDD}
N 2520 0 2630 0 {lab=VDD}
N 2630 0 2800 0 {lab=VDD}
N 2800 0 2910 0 {lab=VDD}
N 2910 0 3080 0 {lab=VDD}
N 3080 0 3190 0 {lab=VDD}
N 40 800 320 800 {lab=VSS}
N 320 800 430 800 {lab=VSS}
N 430 800 600 800 {lab=VSS}
N 600 800 710 800 {lab=VSS}
N 710 800 880 800 {lab=VSS}
N 880 800 990 800 {lab=VSS}
N 990 800 1160 800 {lab=VSS}
N 1160 800 1270 800 {lab=VSS}
N 1270 800 1440 800 {lab=VSS}
N 1440 800 1550 800 {lab=VSS}
N 1550 800 1720 800 {lab=VSS}
N 1720 800 1830 800 {lab=VSS}
N 1830 800 2520 800 {lab=VSS}
N 2520 800 2630 800 {lab=VSS}
N 2630 800 2800 800 {lab=VSS}
N 2800 800 2910 800 {lab=VSS}
N 2910 800 3080 800 {lab=VSS}
N 3080 800 3190 800 {lab=VSS}

N 600 300 880 300 {lab=VBP}
N 880 300 1160 300 {lab=VBP}
N 1160 300 1440 300 {lab=VBP}
N 1440 300 1720 300 {lab=VBP}
N 1720 300 1940 300 {lab=VBP}
N 1940 300 2000 300 {lab=VBP}
N 2000 300 2200 300 {lab=VBP}
N 2200 300 2260 300 {lab=VBP}
N 2260 300 2330 300 {lab=VBP}
N 2330 300 2460 300 {lab=VBP}
N 2330 300 2330 360 {lab=VBP}
N 2330 360 2360 360 {lab=VBP}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 540 0 0 {name=MCI[30:0]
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 680 0 0 {name=MI[30:0]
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
C {lab_pin.sym} 280 540 0 0 {name=l1 sig_type=std_logic lab=VBNC}
N 100 460 200 460 {lab=IREF}
N 200 460 320 460 {lab=IREF}
N 320 460 320 510 {lab=IREF}
N 280 680 200 680 {lab=IREF}
N 200 680 200 460 {lab=IREF}
N 320 570 320 650 {lab=NI}
C {lab_wire.sym} 320 610 0 0 {name=l2 sig_type=std_logic lab=NI}
N 320 540 430 540 {lab=VSS}
N 430 540 430 680 {lab=VSS}
N 320 680 430 680 {lab=VSS}
N 430 680 430 800 {lab=VSS}
N 320 710 320 800 {lab=VSS}
T {cascode units, Vds
of MI equals MO} 190 510 0 1 0.25 0.25 {layer=8}
T {31 units of 2/16,
8.7 nA each} 190 700 0 1 0.25 0.25 {layer=8}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 540 0 0 {name=MC0[23:0]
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 680 0 0 {name=MO0[23:0]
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
C {lab_pin.sym} 560 540 0 0 {name=l3 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 560 680 0 0 {name=l4 sig_type=std_logic lab=IREF}
N 600 510 600 300 {lab=VBP}
N 600 570 600 650 {lab=O0}
C {lab_wire.sym} 600 610 0 0 {name=l5 sig_type=std_logic lab=O0}
N 600 540 710 540 {lab=VSS}
N 710 540 710 680 {lab=VSS}
N 600 680 710 680 {lab=VSS}
N 710 680 710 800 {lab=VSS}
N 600 710 600 800 {lab=VSS}
T {24 units, base
current before trim} 540 830 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/nfet_01v8.sym} 860 400 0 0 {name=MS1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 540 0 0 {name=MC1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 680 0 0 {name=MO1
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
C {lab_pin.sym} 840 540 0 0 {name=l6 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 840 680 0 0 {name=l7 sig_type=std_logic lab=IREF}
N 820 400 840 400 {lab=TRIM0}
N 880 370 880 300 {lab=VBP}
N 880 430 880 510 {lab=S1}
C {lab_wire.sym} 880 470 0 0 {name=l8 sig_type=std_logic lab=S1}
N 880 570 880 650 {lab=O1}
C {lab_wire.sym} 880 610 0 0 {name=l9 sig_type=std_logic lab=O1}
N 880 400 990 400 {lab=VSS}
N 990 400 990 540 {lab=VSS}
N 880 540 990 540 {lab=VSS}
N 990 540 990 680 {lab=VSS}
N 880 680 990 680 {lab=VSS}
N 990 680 990 800 {lab=VSS}
N 880 710 880 800 {lab=VSS}
T {switch, Ron small
against unit} 900 315 0 0 0.25 0.25 {layer=8}
T {1 unit,
binary weight} 820 830 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/nfet_01v8.sym} 1140 400 0 0 {name=MS2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 540 0 0 {name=MC2[1:0]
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 680 0 0 {name=MO2[1:0]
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
C {lab_pin.sym} 1120 540 0 0 {name=l10 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1120 680 0 0 {name=l11 sig_type=std_logic lab=IREF}
N 1100 400 1120 400 {lab=TRIM1}
N 1160 370 1160 300 {lab=VBP}
N 1160 430 1160 510 {lab=S2}
C {lab_wire.sym} 1160 470 0 0 {name=l12 sig_type=std_logic lab=S2}
N 1160 570 1160 650 {lab=O2}
C {lab_wire.sym} 1160 610 0 0 {name=l13 sig_type=std_logic lab=O2}
N 1160 400 1270 400 {lab=VSS}
N 1270 400 1270 540 {lab=VSS}
N 1160 540 1270 540 {lab=VSS}
N 1270 540 1270 680 {lab=VSS}
N 1160 680 1270 680 {lab=VSS}
N 1270 680 1270 800 {lab=VSS}
N 1160 710 1160 800 {lab=VSS}
T {2 units,
binary weight} 1100 830 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/nfet_01v8.sym} 1420 400 0 0 {name=MS3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 540 0 0 {name=MC3[3:0]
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 680 0 0 {name=MO3[3:0]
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
C {lab_pin.sym} 1400 540 0 0 {name=l14 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1400 680 0 0 {name=l15 sig_type=std_logic lab=IREF}
N 1380 400 1400 400 {lab=TRIM2}
N 1440 370 1440 300 {lab=VBP}
N 1440 430 1440 510 {lab=S3}
C {lab_wire.sym} 1440 470 0 0 {name=l16 sig_type=std_logic lab=S3}
N 1440 570 1440 650 {lab=O3}
C {lab_wire.sym} 1440 610 0 0 {name=l17 sig_type=std_logic lab=O3}
N 1440 400 1550 400 {lab=VSS}
N 1550 400 1550 540 {lab=VSS}
N 1440 540 1550 540 {lab=VSS}
N 1550 540 1550 680 {lab=VSS}
N 1440 680 1550 680 {lab=VSS}
N 1550 680 1550 800 {lab=VSS}
N 1440 710 1440 800 {lab=VSS}
T {4 units,
binary weight} 1380 830 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=MS4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 540 0 0 {name=MC4[7:0]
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 680 0 0 {name=MO4[7:0]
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
C {lab_pin.sym} 1680 540 0 0 {name=l18 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1680 680 0 0 {name=l19 sig_type=std_logic lab=IREF}
N 1660 400 1680 400 {lab=TRIM3}
N 1720 370 1720 300 {lab=VBP}
N 1720 430 1720 510 {lab=S4}
C {lab_wire.sym} 1720 470 0 0 {name=l20 sig_type=std_logic lab=S4}
N 1720 570 1720 650 {lab=O4}
C {lab_wire.sym} 1720 610 0 0 {name=l21 sig_type=std_logic lab=O4}
N 1720 400 1830 400 {lab=VSS}
N 1830 400 1830 540 {lab=VSS}
N 1720 540 1830 540 {lab=VSS}
N 1830 540 1830 680 {lab=VSS}
N 1720 680 1830 680 {lab=VSS}
N 1830 680 1830 800 {lab=VSS}
N 1720 710 1720 800 {lab=VSS}
T {8 units,
binary weight} 1660 830 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 1980 100 0 0 {name=PDA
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
C {sky130_fd_pr/pfet_01v8.sym} 2240 100 0 0 {name=PDB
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
N 2000 70 2000 0 {lab=VDD}
N 2000 100 2110 100 {lab=VDD}
N 2110 100 2110 0 {lab=VDD}
N 2000 130 2000 300 {lab=VBP}
N 1960 100 1940 100 {lab=VBP}
N 1940 100 1940 300 {lab=VBP}
N 2260 70 2260 0 {lab=VDD}
N 2260 100 2370 100 {lab=VDD}
N 2370 100 2370 0 {lab=VDD}
N 2260 130 2260 300 {lab=VBP}
N 2220 100 2200 100 {lab=VBP}
N 2200 100 2200 300 {lab=VBP}
T {2 units, as
each OTA tail} 2020 170 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 2500 100 0 0 {name=PV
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 680 0 0 {name=DVN[7:0]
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
N 2480 100 2460 100 {lab=VBP}
N 2460 100 2460 300 {lab=VBP}
N 2520 70 2520 0 {lab=VDD}
N 2520 100 2630 100 {lab=VDD}
N 2630 100 2630 0 {lab=VDD}
N 2520 130 2520 450 {lab=VBN}
N 2520 450 2520 560 {lab=VBN}
N 2520 560 2520 650 {lab=VBN}
N 2520 450 2580 450 {lab=VBN}
N 2480 680 2440 680 {lab=VBN}
N 2440 680 2440 560 {lab=VBN}
N 2440 560 2520 560 {lab=VBN}
N 2520 680 2630 680 {lab=VSS}
N 2630 680 2630 800 {lab=VSS}
N 2520 710 2520 800 {lab=VSS}
T {3.5/14,
81 nA} 2540 170 0 0 0.25 0.25 {layer=8}
T {8 units, VBN for
follower sinks} 2440 830 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 2780 100 0 0 {name=DPC2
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
C {sky130_fd_pr/pfet_01v8.sym} 2780 220 0 0 {name=DPC1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 680 0 0 {name=NPC[6:0]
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
C {lab_pin.sym} 2760 680 0 0 {name=l22 sig_type=std_logic lab=IREF}
N 2800 70 2800 0 {lab=VDD}
N 2800 100 2910 100 {lab=VDD}
N 2910 100 2910 0 {lab=VDD}
N 2800 220 2910 220 {lab=VDD}
N 2910 220 2910 100 {lab=VDD}
N 2800 130 2800 190 {lab=DP}
C {lab_wire.sym} 2800 160 0 0 {name=l23 sig_type=std_logic lab=DP}
N 2760 100 2720 100 {lab=VBPC}
N 2720 100 2720 220 {lab=VBPC}
N 2760 220 2720 220 {lab=VBPC}
N 2720 220 2720 400 {lab=VBPC}
N 2720 400 2800 400 {lab=VBPC}
N 2800 250 2800 400 {lab=VBPC}
N 2800 400 2800 460 {lab=VBPC}
N 2800 460 2800 520 {lab=VBPC}
N 2800 520 2800 650 {lab=VBPC}
N 2800 520 2860 520 {lab=VBPC}
N 2800 680 2910 680 {lab=VSS}
N 2910 680 2910 800 {lab=VSS}
N 2800 710 2800 800 {lab=VSS}
T {2 x L20 stack,
VDD - 1.25 V} 2820 290 0 0 0.25 0.25 {layer=8}
T {7 units, 66 nA} 2720 830 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 3060 100 0 0 {name=PN2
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
C {sky130_fd_pr/pfet_01v8.sym} 3060 220 0 0 {name=PN1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3060 680 0 0 {name=DNC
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
N 2800 460 3000 460 {lab=VBPC}
N 3000 460 3000 220 {lab=VBPC}
N 3000 220 3040 220 {lab=VBPC}
N 3000 220 3000 100 {lab=VBPC}
N 3000 100 3040 100 {lab=VBPC}
N 3080 70 3080 0 {lab=VDD}
N 3080 100 3190 100 {lab=VDD}
N 3190 100 3190 0 {lab=VDD}
N 3080 220 3190 220 {lab=VDD}
N 3190 220 3190 100 {lab=VDD}
N 3080 130 3080 190 {lab=QN}
C {lab_wire.sym} 3080 160 0 0 {name=l24 sig_type=std_logic lab=QN}
N 3080 250 3080 450 {lab=VBNC}
N 3080 450 3080 560 {lab=VBNC}
N 3080 560 3080 650 {lab=VBNC}
N 3080 450 3140 450 {lab=VBNC}
N 3040 680 3000 680 {lab=VBNC}
N 3000 680 3000 560 {lab=VBNC}
N 3000 560 3080 560 {lab=VBNC}
N 3080 680 3190 680 {lab=VSS}
N 3190 680 3190 800 {lab=VSS}
N 3080 710 3080 800 {lab=VSS}
T {copy of DPC stack,
no loop via VBP} 3100 290 0 0 0.25 0.25 {layer=8}
T {narrow diode
sets VBNC} 3000 830 0 0 0.25 0.25 {layer=8}
T {VBNC is fed from IREF alone, so the cascoded
mirror cannot hold itself off at power-up} 2720 900 0 0 0.25 0.25 {layer=8}

T {replica sink copy} 500 1000 0 0 0.5 0.5 {layer=4}
T {matches the VBP array} 500 1120 0 0 0.25 0.25 {layer=8}

C {opin.sym} 1940 1200 0 0 {name=p12 lab=ISR}

N 40 800 40 1700 {lab=VSS}
N 40 1700 600 1700 {lab=VSS}
N 600 1700 710 1700 {lab=VSS}
N 710 1700 880 1700 {lab=VSS}
N 880 1700 990 1700 {lab=VSS}
N 990 1700 1160 1700 {lab=VSS}
N 1160 1700 1270 1700 {lab=VSS}
N 1270 1700 1440 1700 {lab=VSS}
N 1440 1700 1550 1700 {lab=VSS}
N 1550 1700 1720 1700 {lab=VSS}
N 1720 1700 1830 1700 {lab=VSS}

N 600 1200 880 1200 {lab=ISR}
N 880 1200 1160 1200 {lab=ISR}
N 1160 1200 1440 1200 {lab=ISR}
N 1440 1200 1720 1200 {lab=ISR}
N 1720 1200 1940 1200 {lab=ISR}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 1440 0 0 {name=RC0[23:0]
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 1580 0 0 {name=RO0[23:0]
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
C {lab_pin.sym} 560 1440 0 0 {name=l25 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 560 1580 0 0 {name=l26 sig_type=std_logic lab=IREF}
N 600 1410 600 1200 {lab=ISR}
N 600 1470 600 1550 {lab=Q0}
C {lab_wire.sym} 600 1510 0 0 {name=l27 sig_type=std_logic lab=Q0}
N 600 1440 710 1440 {lab=VSS}
N 710 1440 710 1580 {lab=VSS}
N 600 1580 710 1580 {lab=VSS}
N 710 1580 710 1700 {lab=VSS}
N 600 1610 600 1700 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 860 1300 0 0 {name=RS1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 1440 0 0 {name=RC1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 1580 0 0 {name=RO1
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
C {lab_pin.sym} 840 1440 0 0 {name=l28 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 840 1580 0 0 {name=l29 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 820 1300 0 0 {name=l30 sig_type=std_logic lab=TRIM0}
N 820 1300 840 1300 {lab=TRIM0}
N 880 1270 880 1200 {lab=ISR}
N 880 1330 880 1410 {lab=U1}
C {lab_wire.sym} 880 1370 0 0 {name=l31 sig_type=std_logic lab=U1}
N 880 1470 880 1550 {lab=Q1}
C {lab_wire.sym} 880 1510 0 0 {name=l32 sig_type=std_logic lab=Q1}
N 880 1300 990 1300 {lab=VSS}
N 990 1300 990 1440 {lab=VSS}
N 880 1440 990 1440 {lab=VSS}
N 990 1440 990 1580 {lab=VSS}
N 880 1580 990 1580 {lab=VSS}
N 990 1580 990 1700 {lab=VSS}
N 880 1610 880 1700 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1140 1300 0 0 {name=RS2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 1440 0 0 {name=RC2[1:0]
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 1580 0 0 {name=RO2[1:0]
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
C {lab_pin.sym} 1120 1440 0 0 {name=l33 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1120 1580 0 0 {name=l34 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1100 1300 0 0 {name=l35 sig_type=std_logic lab=TRIM1}
N 1100 1300 1120 1300 {lab=TRIM1}
N 1160 1270 1160 1200 {lab=ISR}
N 1160 1330 1160 1410 {lab=U2}
C {lab_wire.sym} 1160 1370 0 0 {name=l36 sig_type=std_logic lab=U2}
N 1160 1470 1160 1550 {lab=Q2}
C {lab_wire.sym} 1160 1510 0 0 {name=l37 sig_type=std_logic lab=Q2}
N 1160 1300 1270 1300 {lab=VSS}
N 1270 1300 1270 1440 {lab=VSS}
N 1160 1440 1270 1440 {lab=VSS}
N 1270 1440 1270 1580 {lab=VSS}
N 1160 1580 1270 1580 {lab=VSS}
N 1270 1580 1270 1700 {lab=VSS}
N 1160 1610 1160 1700 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1420 1300 0 0 {name=RS3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 1440 0 0 {name=RC3[3:0]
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 1580 0 0 {name=RO3[3:0]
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
C {lab_pin.sym} 1400 1440 0 0 {name=l38 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1400 1580 0 0 {name=l39 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1380 1300 0 0 {name=l40 sig_type=std_logic lab=TRIM2}
N 1380 1300 1400 1300 {lab=TRIM2}
N 1440 1270 1440 1200 {lab=ISR}
N 1440 1330 1440 1410 {lab=U3}
C {lab_wire.sym} 1440 1370 0 0 {name=l41 sig_type=std_logic lab=U3}
N 1440 1470 1440 1550 {lab=Q3}
C {lab_wire.sym} 1440 1510 0 0 {name=l42 sig_type=std_logic lab=Q3}
N 1440 1300 1550 1300 {lab=VSS}
N 1550 1300 1550 1440 {lab=VSS}
N 1440 1440 1550 1440 {lab=VSS}
N 1550 1440 1550 1580 {lab=VSS}
N 1440 1580 1550 1580 {lab=VSS}
N 1550 1580 1550 1700 {lab=VSS}
N 1440 1610 1440 1700 {lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 1700 1300 0 0 {name=RS4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1440 0 0 {name=RC4[7:0]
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1580 0 0 {name=RO4[7:0]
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
C {lab_pin.sym} 1680 1440 0 0 {name=l43 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1680 1580 0 0 {name=l44 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1660 1300 0 0 {name=l45 sig_type=std_logic lab=TRIM3}
N 1660 1300 1680 1300 {lab=TRIM3}
N 1720 1270 1720 1200 {lab=ISR}
N 1720 1330 1720 1410 {lab=U4}
C {lab_wire.sym} 1720 1370 0 0 {name=l46 sig_type=std_logic lab=U4}
N 1720 1470 1720 1550 {lab=Q4}
C {lab_wire.sym} 1720 1510 0 0 {name=l47 sig_type=std_logic lab=Q4}
N 1720 1300 1830 1300 {lab=VSS}
N 1830 1300 1830 1440 {lab=VSS}
N 1720 1440 1830 1440 {lab=VSS}
N 1830 1440 1830 1580 {lab=VSS}
N 1720 1580 1830 1580 {lab=VSS}
N 1830 1580 1830 1700 {lab=VSS}
N 1720 1610 1720 1700 {lab=VSS}
