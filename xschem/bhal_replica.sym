v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* bhal_replica.sym  replica load and VCTL tuning loop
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
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -90 -30 -70 -30 {}
L 4 -90 -10 -70 -10 {}
L 4 -90 10 -70 10 {}
L 4 -90 30 -70 30 {}
L 4 -90 50 -70 50 {}
L 4 70 0 90 0 {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -92.5 -32.5 -87.5 -27.5 {name=VCM dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=VREF dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=VBP dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=VBN dir=in}
B 5 -92.5 47.5 -87.5 52.5 {name=ISR dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=VCTL dir=out}
T {VDD} 5 -58 0 0 0.2 0.2 {}
T {VSS} 5 46 0 0 0.2 0.2 {}
T {VCM} -65 -36 0 0 0.2 0.2 {}
T {VREF} -65 -16 0 0 0.2 0.2 {}
T {VBP} -65 4 0 0 0.2 0.2 {}
T {VBN} -65 24 0 0 0.2 0.2 {}
T {ISR} -65 44 0 0 0.2 0.2 {}
T {VCTL} 65 -6 0 1 0.2 0.2 {}
T {@symname} -65 65 0 0 0.25 0.25 {}
T {@name} -65 -80 0 0 0.25 0.25 {}
