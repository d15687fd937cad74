v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* bhal_tune.sym  fine step of the bias current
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
L 4 70 -30 90 -30 {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -92.5 -32.5 -87.5 -27.5 {name=IIN dir=in}
B 5 87.5 -32.5 92.5 -27.5 {name=IOUT dir=out}
B 5 -92.5 -12.5 -87.5 -7.5 {name=F3 dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=F2 dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=F1 dir=in}
B 5 -92.5 47.5 -87.5 52.5 {name=F0 dir=in}
T {VDD} 5 -58 0 0 0.2 0.2 {}
T {VSS} 5 46 0 0 0.2 0.2 {}
T {IIN} -65 -36 0 0 0.2 0.2 {}
T {IOUT} 65 -36 0 1 0.2 0.2 {}
T {F3} -65 -16 0 0 0.2 0.2 {}
T {F2} -65 4 0 0 0.2 0.2 {}
T {F1} -65 24 0 0 0.2 0.2 {}
T {F0} -65 44 0 0 0.2 0.2 {}
T {@symname} -65 65 0 0 0.25 0.25 {}
T {@name} -65 -80 0 0 0.25 0.25 {}
