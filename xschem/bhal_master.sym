v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* bhal_master.sym  lock master: OTA, C_M, switches, comparator
* ------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -90 -120 90 -120 {}
L 4 90 -120 90 120 {}
L 4 90 120 -90 120 {}
L 4 -90 120 -90 -120 {}
L 4 90 0 110 0 {}
L 4 -110 -90 -90 -90 {}
L 4 -110 -70 -90 -70 {}
L 4 -110 -50 -90 -50 {}
L 4 -110 -30 -90 -30 {}
L 4 -110 -10 -90 -10 {}
L 4 -110 10 -90 10 {}
L 4 -110 30 -90 30 {}
L 4 -110 50 -90 50 {}
L 4 -110 70 -90 70 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -112.5 -92.5 -107.5 -87.5 {name=VCM dir=in}
B 5 -112.5 -72.5 -107.5 -67.5 {name=VREF dir=in}
B 5 -112.5 -52.5 -107.5 -47.5 {name=VBP dir=in}
B 5 -112.5 -32.5 -107.5 -27.5 {name=VBPC dir=in}
B 5 -112.5 -12.5 -107.5 -7.5 {name=VBNC dir=in}
B 5 -112.5 7.5 -107.5 12.5 {name=VCTL dir=in}
B 5 -112.5 27.5 -107.5 32.5 {name=HOLD dir=in}
B 5 -112.5 47.5 -107.5 52.5 {name=FLIP dir=in}
B 5 -112.5 67.5 -107.5 72.5 {name=STROBE dir=in}
B 5 107.5 -2.5 112.5 2.5 {name=COMP dir=out}
T {VDD} 5 -118 0 0 0.2 0.2 {}
T {VSS} 5 106 0 0 0.2 0.2 {}
T {VCM} -85 -96 0 0 0.2 0.2 {}
T {VREF} -85 -76 0 0 0.2 0.2 {}
T {VBP} -85 -56 0 0 0.2 0.2 {}
T {VBPC} -85 -36 0 0 0.2 0.2 {}
T {VBNC} -85 -16 0 0 0.2 0.2 {}
T {VCTL} -85 4 0 0 0.2 0.2 {}
T {HOLD} -85 24 0 0 0.2 0.2 {}
T {FLIP} -85 44 0 0 0.2 0.2 {}
T {STROBE} -85 64 0 0 0.2 0.2 {}
T {COMP} 85 -6 0 1 0.2 0.2 {}
T {@symname} -85 125 0 0 0.25 0.25 {}
T {@name} -85 -140 0 0 0.25 0.25 {}
