v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* bhal_master_ota.sym  lock master, the filter OTA at 4x mirror area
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
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -90 -50 -70 -50 {}
L 4 -90 -30 -70 -30 {}
L 4 70 0 90 0 {}
L 4 -90 -10 -70 -10 {}
L 4 -90 10 -70 10 {}
L 4 -90 30 -70 30 {}
L 4 -90 50 -70 50 {}
L 4 -70 -80 70 -80 {}
L 4 70 -80 70 80 {}
L 4 70 80 -70 80 {}
L 4 -70 80 -70 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -92.5 -52.5 -87.5 -47.5 {name=INP dir=in}
B 5 -92.5 -32.5 -87.5 -27.5 {name=INN dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=OUT dir=out}
B 5 -92.5 -12.5 -87.5 -7.5 {name=VBP dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=VBPC dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=VBNC dir=in}
B 5 -92.5 47.5 -87.5 52.5 {name=VCTL dir=in}
T {VDD} 5 -78 0 0 0.2 0.2 {}
T {VSS} 5 66 0 0 0.2 0.2 {}
T {INP} -65 -56 0 0 0.2 0.2 {}
T {INN} -65 -36 0 0 0.2 0.2 {}
T {OUT} 65 -6 0 1 0.2 0.2 {}
T {VBP} -65 -16 0 0 0.2 0.2 {}
T {VBPC} -65 4 0 0 0.2 0.2 {}
T {VBNC} -65 24 0 0 0.2 0.2 {}
T {VCTL} -65 44 0 0 0.2 0.2 {}
T {@symname} -65 85 0 0 0.25 0.25 {}
T {@name} -65 -100 0 0 0.25 0.25 {}
