v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bhal_master_ota.sch  lock master, the filter OTA at 4x mirror area
------------------------------------------------------------} 0 -260 0 0 0.4 0.4 {}
T {tails and input pair} 120 -80 0 0 0.5 0.5 {layer=4}
T {degeneration} 680 -80 0 0 0.5 0.5 {layer=4}
T {tails and input pair} 1180 -80 0 0 0.5 0.5 {layer=4}
T {pmos mirror} 1740 -80 0 0 0.5 0.5 {layer=4}
T {output} 2080 -80 0 0 0.5 0.5 {layer=4}
T {input mirror} 200 1110 0 0 0.5 0.5 {layer=4}
T {input mirror} 1240 1110 0 0 0.5 0.5 {layer=4}
T {cross mirror} 1740 1110 0 0 0.5 0.5 {layer=4}
T {bias} 20 480 0 0 0.5 0.5 {layer=4}

C {iopin.sym} 40 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 840 0 1 {name=p2 lab=VSS}
C {ipin.sym} 120 300 0 0 {name=p3 lab=INP}
C {ipin.sym} 1580 300 0 1 {name=p4 lab=INN}
C {opin.sym} 2320 410 0 0 {name=p5 lab=OUT}
C {ipin.sym} 120 560 0 0 {name=p6 lab=VBP}
C {ipin.sym} 120 600 0 0 {name=p7 lab=VBPC}
C {ipin.sym} 120 640 0 0 {name=p8 lab=VBNC}
C {ipin.sym} 120 680 0 0 {name=p9 lab=VCTL}

N 40 0 180 0 {lab=VDD}
N 180 0 290 0 {lab=VDD}
N 290 0 440 0 {lab=VDD}
N 440 0 550 0 {lab=VDD}
N 550 0 670 0 {lab=VDD}
N 670 0 1030 0 {lab=VDD}
N 1030 0 1150 0 {lab=VDD}
N 1150 0 1260 0 {lab=VDD}
N 1260 0 1410 0 {lab=VDD}
N 1410 0 1520 0 {lab=VDD}
N 1520 0 1730 0 {lab=VDD}
N 1730 0 1840 0 {lab=VDD}
N 1840 0 2140 0 {lab=VDD}
N 2140 0 2250 0 {lab=VDD}
N 40 840 310 840 {lab=VSS}
N 310 840 420 840 {lab=VSS}
N 420 840 1280 840 {lab=VSS}
N 1280 840 1390 840 {lab=VSS}
N 1390 840 1840 840 {lab=VSS}
N 1840 840 1950 840 {lab=VSS}
N 1950 840 2140 840 {lab=VSS}
N 2140 840 2250 840 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 160 100 0 0 {name=T1A
L=39.2
W=22.6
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
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=T1B
L=39.2
W=22.6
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
C {lab_pin.sym} 140 100 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 400 100 0 0 {name=l2 sig_type=std_logic lab=VBP}
N 180 70 180 0 {lab=VDD}
N 180 100 290 100 {lab=VDD}
N 290 100 290 0 {lab=VDD}
N 440 70 440 0 {lab=VDD}
N 440 100 550 100 {lab=VDD}
N 550 100 550 0 {lab=VDD}
N 180 130 180 180 {lab=SP}
N 440 130 440 180 {lab=SP}
N 180 180 310 180 {lab=SP}
N 310 180 440 180 {lab=SP}
N 440 180 580 180 {lab=SP}
C {lab_wire.sym} 370 180 0 0 {name=l3 sig_type=std_logic lab=SP}
T {4x the filter tail's area, L doubled, W
set to copy the filter tail's current
across the model bins} 170 130 0 1 0.25 0.25 {layer=8}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 290 300 0 0 {name=M1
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
N 120 300 270 300 {lab=INP}
N 310 270 310 230 {lab=SP}
N 310 230 310 180 {lab=SP}
N 310 300 420 300 {lab=SP}
N 420 300 420 230 {lab=SP}
N 420 230 310 230 {lab=SP}
T {as the filter OTA, so the loads
see the same source levels} 330 345 0 0 0.25 0.25 {layer=8}

C {bhal_load.sym} 670 190 0 0 {name=XL1}
C {bhal_load.sym} 1030 190 0 1 {name=XL2}
C {lab_pin.sym} 580 200 0 0 {name=l4 sig_type=std_logic lab=VCTL}
C {lab_pin.sym} 1120 200 0 1 {name=l5 sig_type=std_logic lab=VCTL}
C {lab_pin.sym} 670 250 1 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1030 250 1 0 {name=l7 sig_type=std_logic lab=VSS}
N 670 130 670 0 {lab=VDD}
N 1030 130 1030 0 {lab=VDD}
N 760 190 850 190 {lab=X}
N 850 190 940 190 {lab=X}
C {lab_wire.sym} 810 190 0 0 {name=l8 sig_type=std_logic lab=X}
T {degeneration unchanged,
Gm follows the filter's} 690 40 0 0 0.25 0.25 {layer=8}


C {sky130_fd_pr/pfet_01v8.sym} 1540 100 0 1 {name=T2A
L=39.2
W=22.6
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
C {sky130_fd_pr/pfet_01v8.sym} 1280 100 0 1 {name=T2B
L=39.2
W=22.6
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
C {lab_pin.sym} 1560 100 0 1 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1300 100 0 1 {name=l12 sig_type=std_logic lab=VBP}
N 1520 70 1520 0 {lab=VDD}
N 1520 100 1410 100 {lab=VDD}
N 1410 100 1410 0 {lab=VDD}
N 1260 70 1260 0 {lab=VDD}
N 1260 100 1150 100 {lab=VDD}
N 1150 100 1150 0 {lab=VDD}
N 1520 130 1520 180 {lab=SN}
N 1260 130 1260 180 {lab=SN}
N 1120 180 1260 180 {lab=SN}
N 1260 180 1390 180 {lab=SN}
N 1390 180 1520 180 {lab=SN}
C {lab_wire.sym} 1310 180 0 0 {name=l13 sig_type=std_logic lab=SN}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1410 300 0 1 {name=M2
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
N 1430 300 1580 300 {lab=INN}
N 1390 270 1390 230 {lab=SN}
N 1390 230 1390 180 {lab=SN}
N 1390 300 1280 300 {lab=SN}
N 1280 300 1280 230 {lab=SN}
N 1280 230 1390 230 {lab=SN}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 290 570 0 0 {name=N1C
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 290 710 0 0 {name=N1A
L=20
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
C {lab_pin.sym} 270 570 0 0 {name=l14 sig_type=std_logic lab=VBNC}
N 310 330 310 440 {lab=D1}
N 310 440 310 540 {lab=D1}
N 270 710 190 710 {lab=D1}
N 190 710 190 440 {lab=D1}
N 190 440 310 440 {lab=D1}
N 310 440 2040 440 {lab=D1}
C {lab_wire.sym} 560 440 0 0 {name=l15 sig_type=std_logic lab=D1}
N 310 600 310 680 {lab=C1}
C {lab_wire.sym} 310 640 0 0 {name=l16 sig_type=std_logic lab=C1}
N 310 570 420 570 {lab=VSS}
N 420 570 420 710 {lab=VSS}
N 310 710 420 710 {lab=VSS}
N 420 710 420 840 {lab=VSS}
N 310 740 310 840 {lab=VSS}
T {cascode, Vds of N1
equals N4} 440 545 0 0 0.25 0.25 {layer=8}
T {A and B units of 400 um2, 4x the
filter's at W/L 1, halve the mismatch;
D1 and D2 poles fall near 110 kHz} 440 685 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1410 570 0 1 {name=N2C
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1410 710 0 1 {name=N2A
L=20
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
C {lab_pin.sym} 1430 570 0 1 {name=l17 sig_type=std_logic lab=VBNC}
N 1390 330 1390 480 {lab=D2}
N 1390 480 1390 540 {lab=D2}
N 1430 710 1510 710 {lab=D2}
N 1510 710 1510 480 {lab=D2}
N 1510 480 1390 480 {lab=D2}
N 1510 710 1800 710 {lab=D2}
C {lab_wire.sym} 1440 480 0 0 {name=l18 sig_type=std_logic lab=D2}
N 1390 600 1390 680 {lab=C2}
C {lab_wire.sym} 1390 640 0 0 {name=l19 sig_type=std_logic lab=C2}
N 1390 570 1280 570 {lab=VSS}
N 1280 570 1280 710 {lab=VSS}
N 1390 710 1280 710 {lab=VSS}
N 1280 710 1280 840 {lab=VSS}
N 1390 740 1390 840 {lab=VSS}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 570 0 0 {name=N3C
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 710 0 0 {name=N3A
L=20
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
C {lab_pin.sym} 1800 570 0 0 {name=l20 sig_type=std_logic lab=VBNC}
N 1840 600 1840 680 {lab=C3}
C {lab_wire.sym} 1840 640 0 0 {name=l21 sig_type=std_logic lab=C3}
N 1840 570 1950 570 {lab=VSS}
N 1950 570 1950 710 {lab=VSS}
N 1840 710 1950 710 {lab=VSS}
N 1950 710 1950 840 {lab=VSS}
N 1840 740 1840 840 {lab=VSS}
T {copy of D2 into P1} 1560 630 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 1860 100 0 1 {name=P1
L=40
W=40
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
C {sky130_fd_pr/pfet_01v8.sym} 1860 220 0 1 {name=P1C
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
C {lab_pin.sym} 1880 220 0 1 {name=l22 sig_type=std_logic lab=VBPC}
N 1840 70 1840 0 {lab=VDD}
N 1840 100 1730 100 {lab=VDD}
N 1730 100 1730 0 {lab=VDD}
N 1840 220 1730 220 {lab=VDD}
N 1730 220 1730 100 {lab=VDD}
N 1840 130 1840 190 {lab=PD}
C {lab_wire.sym} 1840 160 0 0 {name=l23 sig_type=std_logic lab=PD}
N 1880 100 1980 100 {lab=P1}
N 1980 100 2100 100 {lab=P1}
N 1980 100 1980 410 {lab=P1}
N 1980 410 1840 410 {lab=P1}
N 1840 250 1840 410 {lab=P1}
N 1840 410 1840 540 {lab=P1}
C {lab_wire.sym} 1900 410 0 0 {name=l24 sig_type=std_logic lab=P1}
T {1600 um2, 4x the filter's} 1715 130 0 1 0.25 0.25 {layer=8}
T {cascode, Vds of
P1 equals P2} 1715 240 0 1 0.25 0.25 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 2120 100 0 0 {name=P2
L=40
W=40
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
C {sky130_fd_pr/pfet_01v8.sym} 2120 220 0 0 {name=P3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 570 0 0 {name=N4C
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 710 0 0 {name=N4A
L=20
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
C {lab_pin.sym} 2100 220 0 0 {name=l25 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2100 570 0 0 {name=l26 sig_type=std_logic lab=VBNC}
N 2140 70 2140 0 {lab=VDD}
N 2140 100 2250 100 {lab=VDD}
N 2250 100 2250 0 {lab=VDD}
N 2140 220 2250 220 {lab=VDD}
N 2250 220 2250 100 {lab=VDD}
N 2140 130 2140 190 {lab=PC}
C {lab_wire.sym} 2140 160 0 0 {name=l27 sig_type=std_logic lab=PC}
N 2140 250 2140 410 {lab=OUT}
N 2140 410 2140 540 {lab=OUT}
N 2140 410 2320 410 {lab=OUT}
N 2140 600 2140 680 {lab=NC}
C {lab_wire.sym} 2140 640 0 0 {name=l28 sig_type=std_logic lab=NC}
N 2040 440 2040 710 {lab=D1}
N 2040 710 2100 710 {lab=D1}
N 2140 570 2250 570 {lab=VSS}
N 2250 570 2250 710 {lab=VSS}
N 2140 710 2250 710 {lab=VSS}
N 2250 710 2250 840 {lab=VSS}
N 2140 740 2140 840 {lab=VSS}
T {cascoded output,
D2 minus D1 current} 2270 600 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 290 1000 0 0 {name=N1B
L=20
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
C {lab_pin.sym} 310 970 3 0 {name=l29 sig_type=std_logic lab=C1}
C {lab_pin.sym} 270 1000 0 0 {name=l30 sig_type=std_logic lab=D1}
N 310 1000 420 1000 {lab=VSS}
N 420 1000 420 1080 {lab=VSS}
N 310 1030 310 1080 {lab=VSS}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1410 1000 0 1 {name=N2B
L=20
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
C {lab_pin.sym} 1390 970 3 0 {name=l31 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1430 1000 0 1 {name=l32 sig_type=std_logic lab=D2}
N 1390 1000 1280 1000 {lab=VSS}
N 1280 1000 1280 1080 {lab=VSS}
N 1390 1030 1390 1080 {lab=VSS}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1000 0 0 {name=N3B
L=20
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
C {lab_pin.sym} 1840 970 3 0 {name=l33 sig_type=std_logic lab=C3}
C {lab_pin.sym} 1800 1000 0 0 {name=l34 sig_type=std_logic lab=D2}
N 1840 1000 1950 1000 {lab=VSS}
N 1950 1000 1950 1080 {lab=VSS}
N 1840 1030 1840 1080 {lab=VSS}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 1000 0 0 {name=N4B
L=20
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
C {lab_pin.sym} 2140 970 3 0 {name=l35 sig_type=std_logic lab=NC}
C {lab_pin.sym} 2100 1000 0 0 {name=l36 sig_type=std_logic lab=D1}
N 2140 1000 2250 1000 {lab=VSS}
N 2250 1000 2250 1080 {lab=VSS}
N 2140 1030 2140 1080 {lab=VSS}

N 40 840 40 1080 {lab=VSS}
N 40 1080 310 1080 {lab=VSS}
N 310 1080 420 1080 {lab=VSS}
N 420 1080 1280 1080 {lab=VSS}
N 1280 1080 1390 1080 {lab=VSS}
N 1390 1080 1840 1080 {lab=VSS}
N 1840 1080 1950 1080 {lab=VSS}
N 1950 1080 2140 1080 {lab=VSS}
N 2140 1080 2250 1080 {lab=VSS}
