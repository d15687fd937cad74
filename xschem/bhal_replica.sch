v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bhal_replica.sch  replica load and VCTL tuning loop
------------------------------------------------------------} 0 -160 0 0 0.4 0.4 {}
T {typed out by xschem/draw.py} 0 -60 0 0 0.25 0.25 {layer=8}
T {ports} 0 20 0 0 0.5 0.5 {layer=4}
C {iopin.sym} 60 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 140 0 0 {name=p2 lab=VSS}
C {ipin.sym} 60 180 0 0 {name=p3 lab=VCM}
C {ipin.sym} 60 220 0 0 {name=p4 lab=VREF}
C {ipin.sym} 60 260 0 0 {name=p5 lab=VBP}
C {ipin.sym} 60 300 0 0 {name=p6 lab=VBN}
C {opin.sym} 60 340 0 0 {name=p7 lab=VCTL}
T {replica load} 300 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=TR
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
N 420 130 420 150 {lab=RA}
C {lab_pin.sym} 420 150 0 1 {name=l1 sig_type=std_logic lab=RA}
N 420 70 420 50 {lab=VDD}
C {lab_pin.sym} 420 50 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l3 sig_type=std_logic lab=VBP}
N 420 100 530 100 {lab=VDD}
C {lab_pin.sym} 530 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {one unit, I_T / 2} 310 170 0 0 0.25 0.25 {layer=8}
C {bhal_load.sym} 400 320 0 0 {name=XLR0}
C {lab_pin.sym} 310 310 0 0 {name=l5 sig_type=std_logic lab=RA}
C {lab_pin.sym} 490 320 0 1 {name=l6 sig_type=std_logic lab=R1}
C {lab_pin.sym} 310 330 0 0 {name=l7 sig_type=std_logic lab=VCTL}
N 400 260 400 240 {lab=VDD}
C {lab_pin.sym} 400 240 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 400 380 400 400 {lab=VSS}
C {lab_pin.sym} 400 400 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {bhal_load.sym} 400 520 0 0 {name=XLR1}
C {lab_pin.sym} 310 510 0 0 {name=l10 sig_type=std_logic lab=R1}
C {lab_pin.sym} 490 520 0 1 {name=l11 sig_type=std_logic lab=RB}
C {lab_pin.sym} 310 530 0 0 {name=l12 sig_type=std_logic lab=VCTL}
N 400 460 400 440 {lab=VDD}
C {lab_pin.sym} 400 440 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 400 580 400 600 {lab=VSS}
C {lab_pin.sym} 400 600 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {two loads, as SP to SN} 330 615 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 100 0 0 {name=MFB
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
N 860 130 860 150 {lab=RBD}
C {lab_pin.sym} 860 150 0 1 {name=l15 sig_type=std_logic lab=RBD}
N 860 70 860 50 {lab=RB}
C {lab_pin.sym} 860 50 0 1 {name=l16 sig_type=std_logic lab=RB}
C {lab_pin.sym} 820 100 0 0 {name=l17 sig_type=std_logic lab=VCM}
N 860 100 970 100 {lab=RB}
C {lab_pin.sym} 970 100 0 1 {name=l18 sig_type=std_logic lab=RB}
T {density 4.3 x MFA, Gm = I_T / dV} 750 170 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 300 0 0 {name=NDB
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
N 860 270 860 250 {lab=RBD}
C {lab_pin.sym} 860 250 0 1 {name=l19 sig_type=std_logic lab=RBD}
N 860 330 860 350 {lab=VSS}
C {lab_pin.sym} 860 350 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l21 sig_type=std_logic lab=RBD}
N 860 300 970 300 {lab=VSS}
C {lab_pin.sym} 970 300 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {half of N1, same Vsd as M1} 750 370 0 0 0.25 0.25 {layer=8}
T {reference arm} 1180 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1280 100 0 0 {name=TA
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
N 1300 130 1300 150 {lab=SA}
C {lab_pin.sym} 1300 150 0 1 {name=l23 sig_type=std_logic lab=SA}
N 1300 70 1300 50 {lab=VDD}
C {lab_pin.sym} 1300 50 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 100 0 0 {name=l25 sig_type=std_logic lab=VBP}
N 1300 100 1410 100 {lab=VDD}
C {lab_pin.sym} 1410 100 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {matches TR current} 1190 170 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 300 0 0 {name=MFA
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
N 1300 330 1300 350 {lab=SAD}
C {lab_pin.sym} 1300 350 0 1 {name=l27 sig_type=std_logic lab=SAD}
N 1300 270 1300 250 {lab=SA}
C {lab_pin.sym} 1300 250 0 1 {name=l28 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1260 300 0 0 {name=l29 sig_type=std_logic lab=VREF}
N 1300 300 1410 300 {lab=SA}
C {lab_pin.sym} 1410 300 0 1 {name=l30 sig_type=std_logic lab=SA}
T {SA one Vsg above VREF} 1190 370 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 300 0 0 {name=NDA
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
N 1740 270 1740 250 {lab=SAD}
C {lab_pin.sym} 1740 250 0 1 {name=l31 sig_type=std_logic lab=SAD}
N 1740 330 1740 350 {lab=VSS}
C {lab_pin.sym} 1740 350 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 300 0 0 {name=l33 sig_type=std_logic lab=SAD}
N 1740 300 1850 300 {lab=VSS}
C {lab_pin.sym} 1850 300 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {same diode as NDB} 1630 370 0 0 0.25 0.25 {layer=8}
T {followers} 2060 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 100 0 0 {name=FP
L=4
W=4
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
N 2180 70 2180 50 {lab=VDD}
C {lab_pin.sym} 2180 50 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 2180 130 2180 150 {lab=FP}
C {lab_pin.sym} 2180 150 0 1 {name=l36 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2140 100 0 0 {name=l37 sig_type=std_logic lab=RA}
N 2180 100 2290 100 {lab=VSS}
C {lab_pin.sym} 2290 100 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 300 0 0 {name=SP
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
N 2180 270 2180 250 {lab=FP}
C {lab_pin.sym} 2180 250 0 1 {name=l39 sig_type=std_logic lab=FP}
N 2180 330 2180 350 {lab=VSS}
C {lab_pin.sym} 2180 350 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 300 0 0 {name=l41 sig_type=std_logic lab=VBN}
N 2180 300 2290 300 {lab=VSS}
C {lab_pin.sym} 2290 300 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {follower sink, 245 nA} 2070 370 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 100 0 0 {name=FN
L=4
W=4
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
N 2620 70 2620 50 {lab=VDD}
C {lab_pin.sym} 2620 50 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 2620 130 2620 150 {lab=FN}
C {lab_pin.sym} 2620 150 0 1 {name=l44 sig_type=std_logic lab=FN}
C {lab_pin.sym} 2580 100 0 0 {name=l45 sig_type=std_logic lab=SA}
N 2620 100 2730 100 {lab=VSS}
C {lab_pin.sym} 2730 100 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {shift RA, SA down 0.54 V} 2510 170 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 300 0 0 {name=SN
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
N 2620 270 2620 250 {lab=FN}
C {lab_pin.sym} 2620 250 0 1 {name=l47 sig_type=std_logic lab=FN}
N 2620 330 2620 350 {lab=VSS}
C {lab_pin.sym} 2620 350 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 300 0 0 {name=l49 sig_type=std_logic lab=VBN}
N 2620 300 2730 300 {lab=VSS}
C {lab_pin.sym} 2730 300 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {servo} 2940 0 0 0 0.5 0.5 {layer=4}
C {bhal_servo.sym} 3040 120 0 0 {name=XS}
N 3040 50 3040 30 {lab=VDD}
C {lab_pin.sym} 3040 30 0 1 {name=l51 sig_type=std_logic lab=VDD}
N 3040 190 3040 210 {lab=VSS}
C {lab_pin.sym} 3040 210 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2950 100 0 0 {name=l53 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2950 120 0 0 {name=l54 sig_type=std_logic lab=FN}
C {lab_pin.sym} 3130 120 0 1 {name=l55 sig_type=std_logic lab=VCTL}
C {lab_pin.sym} 2950 140 0 0 {name=l56 sig_type=std_logic lab=VBP}
T {drives VCTL until RA = SA} 2970 225 0 0 0.25 0.25 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3040 540 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 3040 510 3040 490 {lab=VCTL}
C {lab_pin.sym} 3040 490 0 1 {name=l57 sig_type=std_logic lab=VCTL}
N 3040 570 3040 590 {lab=VSS}
C {lab_pin.sym} 3040 590 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {1.8 pF, dominant pole of loop} 2950 610 0 0 0.25 0.25 {layer=8}
T {wire loads} 3380 0 0 0 0.5 0.5 {layer=4}
T {wire load estimate} 3390 570 0 0 0.25 0.25 {layer=8}
C {capa.sym} 3480 100 0 0 {name=CWRA
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 3480 70 3480 50 {lab=RA}
C {lab_pin.sym} 3480 50 0 1 {name=l59 sig_type=std_logic lab=RA}
N 3480 130 3480 150 {lab=VSS}
C {lab_pin.sym} 3480 150 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {capa.sym} 3480 300 0 0 {name=CWRB
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 3480 270 3480 250 {lab=RB}
C {lab_pin.sym} 3480 250 0 1 {name=l61 sig_type=std_logic lab=RB}
N 3480 330 3480 350 {lab=VSS}
C {lab_pin.sym} 3480 350 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {capa.sym} 3480 500 0 0 {name=CWSA
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
N 3480 470 3480 450 {lab=SA}
C {lab_pin.sym} 3480 450 0 1 {name=l63 sig_type=std_logic lab=SA}
N 3480 530 3480 550 {lab=VSS}
C {lab_pin.sym} 3480 550 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {capa.sym} 3680 100 0 0 {name=CWFP
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
N 3680 70 3680 50 {lab=FP}
C {lab_pin.sym} 3680 50 0 1 {name=l65 sig_type=std_logic lab=FP}
N 3680 130 3680 150 {lab=VSS}
C {lab_pin.sym} 3680 150 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {capa.sym} 3680 300 0 0 {name=CWFN
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
N 3680 270 3680 250 {lab=FN}
C {lab_pin.sym} 3680 250 0 1 {name=l67 sig_type=std_logic lab=FN}
N 3680 330 3680 350 {lab=VSS}
C {lab_pin.sym} 3680 350 0 1 {name=l68 sig_type=std_logic lab=VSS}
