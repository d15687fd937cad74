v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bhal_replica.sch  replica load and VCTL tuning loop
------------------------------------------------------------} 0 -240 0 0 0.4 0.4 {}
T {replica load} 160 -80 0 0 0.5 0.5 {layer=4}
T {follower} 620 -80 0 0 0.5 0.5 {layer=4}
T {reference arm} 900 -80 0 0 0.5 0.5 {layer=4}
T {follower} 1320 -80 0 0 0.5 0.5 {layer=4}
T {servo} 1720 -80 0 0 0.5 0.5 {layer=4}

C {iopin.sym} 40 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 1000 0 1 {name=p2 lab=VSS}
C {ipin.sym} 120 800 0 0 {name=p3 lab=VCM}
C {ipin.sym} 880 300 0 0 {name=p4 lab=VREF}
C {ipin.sym} 120 100 0 0 {name=p5 lab=VBP}
C {ipin.sym} 560 900 0 0 {name=p6 lab=VBN}
C {opin.sym} 2220 500 0 0 {name=p7 lab=VCTL}
C {ipin.sym} 900 820 0 0 {name=p8 lab=ISR}

N 40 0 310 0 {lab=VDD}
N 310 0 420 0 {lab=VDD}
N 420 0 720 0 {lab=VDD}
N 720 0 1010 0 {lab=VDD}
N 1010 0 1120 0 {lab=VDD}
N 1120 0 1420 0 {lab=VDD}
N 1420 0 1800 0 {lab=VDD}
N 40 1000 310 1000 {lab=VSS}
N 310 1000 420 1000 {lab=VSS}
N 420 1000 720 1000 {lab=VSS}
N 720 1000 830 1000 {lab=VSS}
N 830 1000 1010 1000 {lab=VSS}
N 1010 1000 1120 1000 {lab=VSS}
N 1120 1000 1420 1000 {lab=VSS}
N 1420 1000 1530 1000 {lab=VSS}
N 1530 1000 1800 1000 {lab=VSS}
N 1800 1000 1960 1000 {lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 290 100 0 0 {name=TR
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
N 120 100 270 100 {lab=VBP}
N 310 70 310 0 {lab=VDD}
N 310 100 420 100 {lab=VDD}
N 420 100 420 0 {lab=VDD}
N 310 130 310 150 {lab=RA}
N 310 150 310 180 {lab=RA}
N 310 180 310 230 {lab=RA}
N 310 150 680 150 {lab=RA}
C {lab_wire.sym} 500 150 0 0 {name=l1 sig_type=std_logic lab=RA}
T {the bias diode's unit,
BR takes its excess} 440 80 0 0 0.25 0.25 {layer=8}

N 310 180 120 180 {lab=RA}
N 120 180 120 300 {lab=RA}

C {sky130_fd_pr/nfet_01v8.sym} 100 330 0 0 {name=BR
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 330 0 0 {name=l32 sig_type=std_logic lab=ISR}
N 120 330 150 330 {lab=VSS}
C {lab_pin.sym} 150 330 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 120 360 120 400 {lab=VSS}
C {lab_pin.sym} 120 400 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {copy of one BA} 30 420 0 0 0.25 0.25 {layer=8}

C {bhal_load.sym} 400 240 0 0 {name=XLR0}
C {bhal_load.sym} 400 420 0 1 {name=XLR1}
C {lab_pin.sym} 310 250 0 0 {name=l3 sig_type=std_logic lab=VCTL}
C {lab_pin.sym} 400 180 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 300 0 1 {name=l5 sig_type=std_logic lab=LSINK}
C {lab_pin.sym} 490 430 0 1 {name=l6 sig_type=std_logic lab=VCTL}
C {lab_pin.sym} 400 360 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 480 0 0 {name=l8 sig_type=std_logic lab=LSINK}
N 490 240 560 240 {lab=R1}
N 560 240 560 410 {lab=R1}
N 560 410 490 410 {lab=R1}
C {lab_wire.sym} 520 240 0 0 {name=l9 sig_type=std_logic lab=R1}
N 310 420 310 590 {lab=R2}
C {lab_wire.sym} 310 520 0 0 {name=l10 sig_type=std_logic lab=R2}
T {three loads, so each
drop is near 37 mV} 580 320 0 0 0.25 0.25 {layer=8}

C {bhal_load.sym} 400 600 0 0 {name=XLR2}
C {lab_pin.sym} 310 610 0 0 {name=l28 sig_type=std_logic lab=VCTL}
C {lab_pin.sym} 400 540 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 660 0 1 {name=l30 sig_type=std_logic lab=LSINK}
N 490 600 560 600 {lab=RB}
N 560 600 560 720 {lab=RB}
N 560 720 310 720 {lab=RB}
N 310 720 310 770 {lab=RB}
C {lab_wire.sym} 460 720 0 0 {name=l31 sig_type=std_logic lab=RB}

C {sky130_fd_pr/res_high_po_0p35.sym} 600 460 0 0 {name=RSINK
L=95
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 430 0 1 {name=l25 sig_type=std_logic lab=LSINK}
C {lab_pin.sym} 600 490 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 460 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {95k for six sinks. The replica cells sit
up to 0.15 V above the OTA loads, so their
gate-bias sinks see more Vds. The drop
lowers the sinks' Vgs to draw the OTA's
current.} 440 1030 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 290 800 0 0 {name=MFB
L=4.8
W=5.6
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
N 120 800 270 800 {lab=VCM}
N 310 800 420 800 {lab=RB}
N 420 800 420 720 {lab=RB}
T {current density above
MFA's, Gm = I_T / dV} 440 790 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 290 940 0 0 {name=NDB
L=20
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
N 310 830 310 870 {lab=RBD}
N 310 870 310 910 {lab=RBD}
N 270 940 230 940 {lab=RBD}
N 230 940 230 870 {lab=RBD}
N 230 870 310 870 {lab=RBD}
C {lab_wire.sym} 260 870 0 0 {name=l12 sig_type=std_logic lab=RBD}
N 310 940 420 940 {lab=VSS}
N 420 940 420 1000 {lab=VSS}
N 310 970 310 1000 {lab=VSS}
T {W/L one eighth of the OTA's N1} 440 930 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 150 0 0 {name=FP
L=12
W=12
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 900 0 0 {name=SP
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
N 720 120 720 0 {lab=VDD}
N 720 150 830 150 {lab=VSS}
C {lab_pin.sym} 830 150 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 720 180 720 480 {lab=FP}
N 720 480 720 870 {lab=FP}
C {lab_wire.sym} 720 300 0 0 {name=l14 sig_type=std_logic lab=FP}
N 720 480 1710 480 {lab=FP}
N 560 900 680 900 {lab=VBN}
N 720 900 830 900 {lab=VSS}
N 830 900 830 1000 {lab=VSS}
N 720 930 720 1000 {lab=VSS}
T {follower sink, 219 nA} 740 940 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/pfet_01v8.sym} 990 100 0 0 {name=TA[2:0]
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
C {lab_pin.sym} 970 100 0 0 {name=l16 sig_type=std_logic lab=VBP}
N 1010 70 1010 0 {lab=VDD}
N 1010 100 1120 100 {lab=VDD}
N 1120 100 1120 0 {lab=VDD}
N 1010 130 1010 200 {lab=SA}
N 1010 200 1010 230 {lab=SA}
N 1010 230 1010 270 {lab=SA}
N 1010 200 1300 200 {lab=SA}
N 1300 200 1380 200 {lab=SA}
N 1300 200 1300 350 {lab=SA}

C {sky130_fd_pr/nfet_01v8.sym} 1280 380 0 0 {name=BA[2:0]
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 380 0 0 {name=l35 sig_type=std_logic lab=ISR}
N 1300 380 1340 380 {lab=VSS}
C {lab_pin.sym} 1340 380 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 1300 410 1300 440 {lab=VSS}
C {lab_pin.sym} 1300 440 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {one bleeder a TA unit, 32 um2
against mismatch, long for Vgs
so ISR leaves the sink room} 1170 450 0 0 0.25 0.25 {layer=8}

C {bhal_load.sym} 1200 720 0 0 {name=XLD[5:0]}
C {lab_pin.sym} 1110 710 0 0 {name=l38 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1290 720 0 1 {name=l39 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1110 730 0 0 {name=l40 sig_type=std_logic lab=VCTL}
C {lab_pin.sym} 1200 660 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 780 0 1 {name=l42 sig_type=std_logic lab=LSINK2}
T {dummy loads, S and X on SA} 1080 800 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 900 0 0 {name=RSINK2
L=108
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 870 0 1 {name=l43 sig_type=std_logic lab=LSINK2}
C {lab_pin.sym} 1200 930 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 900 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {Their sinks make TA, and so TR, also
supply what the chain's own sinks draw,
so the cells' mean current holds at I_T / 3.
108k leaves them a little above that
share, which levels the cold drift.} 1200 1030 0 0 0.25 0.25 {layer=8}
C {lab_wire.sym} 1060 200 0 0 {name=l17 sig_type=std_logic lab=SA}
T {three units of TR} 1140 90 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 990 300 0 0 {name=MFA
L=4.8
W=51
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
N 880 300 970 300 {lab=VREF}
N 1010 300 1120 300 {lab=SA}
N 1120 300 1120 230 {lab=SA}
N 1120 230 1010 230 {lab=SA}
T {SA one Vsg above VREF,
carries the trimmed I_T
that the bias sinks at ISR} 1030 350 0 0 0.25 0.25 {layer=8}

N 1010 330 1010 820 {lab=ISR}
N 900 820 1010 820 {lab=ISR}
C {lab_wire.sym} 1010 620 0 0 {name=l19 sig_type=std_logic lab=ISR}
T {The loop through BA holds MFA at
the bias sink's current whatever
TA's Vsd, and BR takes the same
excess off TR.} 880 1030 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=FN
L=12
W=12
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 900 0 0 {name=SN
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
N 1420 170 1420 0 {lab=VDD}
N 1420 200 1530 200 {lab=VSS}
C {lab_pin.sym} 1530 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 1420 230 1420 500 {lab=FN}
N 1420 500 1420 870 {lab=FN}
C {lab_wire.sym} 1420 330 0 0 {name=l21 sig_type=std_logic lab=FN}
N 1420 500 1710 500 {lab=FN}
C {lab_pin.sym} 1380 900 0 0 {name=l22 sig_type=std_logic lab=VBN}
N 1420 900 1530 900 {lab=VSS}
N 1530 900 1530 1000 {lab=VSS}
N 1420 930 1420 1000 {lab=VSS}
T {shift RA, SA down 0.53 V,
144 um2 for 0.9 mV of
Vgs mismatch} 1440 250 0 0 0.25 0.25 {layer=8}

C {bhal_servo.sym} 1800 500 0 0 {name=XS}
C {lab_pin.sym} 1710 520 0 0 {name=l24 sig_type=std_logic lab=VBP}
N 1800 430 1800 0 {lab=VDD}
N 1800 570 1800 1000 {lab=VSS}
N 1890 500 1960 500 {lab=VCTL}
N 1960 500 2100 500 {lab=VCTL}
N 2100 500 2220 500 {lab=VCTL}
T {drives VCTL
until RA = SA} 1820 640 0 0 0.25 0.25 {layer=8}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 590 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1960 500 1960 560 {lab=VCTL}
N 1960 620 1960 1000 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 590 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 2100 500 2100 560 {lab=VCTL}
N 2100 620 2100 1000 {lab=VSS}
N 1960 1000 2100 1000 {lab=VSS}
T {two 1.8 pF, dominant pole,
doubled against the servo
mirror's lower pole} 2130 650 0 0 0.25 0.25 {layer=8}
