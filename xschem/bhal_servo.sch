v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bhal_servo.sch  servo amplifier of the VCTL tuning loop
------------------------------------------------------------} 0 -160 0 0 0.4 0.4 {}
T {typed out by xschem/draw.py} 0 -60 0 0 0.25 0.25 {layer=8}
T {ports} 0 20 0 0 0.5 0.5 {layer=4}
C {iopin.sym} 60 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 140 0 0 {name=p2 lab=VSS}
C {ipin.sym} 60 180 0 0 {name=p3 lab=INP}
C {ipin.sym} 60 220 0 0 {name=p4 lab=INN}
C {opin.sym} 60 260 0 0 {name=p5 lab=OUT}
C {ipin.sym} 60 300 0 0 {name=p6 lab=VBP}
T {tail} 300 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=TS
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
N 420 130 420 150 {lab=TS}
C {lab_pin.sym} 420 150 0 1 {name=l1 sig_type=std_logic lab=TS}
N 420 70 420 50 {lab=VDD}
C {lab_pin.sym} 420 50 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l3 sig_type=std_logic lab=VBP}
N 420 100 530 100 {lab=VDD}
C {lab_pin.sym} 530 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {quarter of PD, 70 nA} 310 170 0 0 0.25 0.25 {layer=8}
T {input pair} 740 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 100 0 0 {name=M1
L=2
W=10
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
N 860 130 860 150 {lab=D1}
C {lab_pin.sym} 860 150 0 1 {name=l5 sig_type=std_logic lab=D1}
N 860 70 860 50 {lab=TS}
C {lab_pin.sym} 860 50 0 1 {name=l6 sig_type=std_logic lab=TS}
C {lab_pin.sym} 820 100 0 0 {name=l7 sig_type=std_logic lab=INP}
N 860 100 970 100 {lab=TS}
C {lab_pin.sym} 970 100 0 1 {name=l8 sig_type=std_logic lab=TS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 100 0 0 {name=M2
L=2
W=10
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
N 1300 130 1300 150 {lab=OUT}
C {lab_pin.sym} 1300 150 0 1 {name=l9 sig_type=std_logic lab=OUT}
N 1300 70 1300 50 {lab=TS}
C {lab_pin.sym} 1300 50 0 1 {name=l10 sig_type=std_logic lab=TS}
C {lab_pin.sym} 1260 100 0 0 {name=l11 sig_type=std_logic lab=INN}
N 1300 100 1410 100 {lab=TS}
C {lab_pin.sym} 1410 100 0 1 {name=l12 sig_type=std_logic lab=TS}
T {weak inversion, gm 1 uS} 1190 170 0 0 0.25 0.25 {layer=8}
T {mirror load} 1620 0 0 0 0.5 0.5 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 100 0 0 {name=N1
L=4
W=8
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
C {lab_pin.sym} 1740 50 0 1 {name=l13 sig_type=std_logic lab=D1}
N 1740 130 1740 150 {lab=VSS}
C {lab_pin.sym} 1740 150 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 100 0 0 {name=l15 sig_type=std_logic lab=D1}
N 1740 100 1850 100 {lab=VSS}
C {lab_pin.sym} 1850 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 100 0 0 {name=N2
L=4
W=8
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
N 2180 70 2180 50 {lab=OUT}
C {lab_pin.sym} 2180 50 0 1 {name=l17 sig_type=std_logic lab=OUT}
N 2180 130 2180 150 {lab=VSS}
C {lab_pin.sym} 2180 150 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 100 0 0 {name=l19 sig_type=std_logic lab=D1}
N 2180 100 2290 100 {lab=VSS}
C {lab_pin.sym} 2290 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {W/L 2, D1 near VCTL} 2070 170 0 0 0.25 0.25 {layer=8}
