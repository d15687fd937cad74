v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* bhal_load.sym  VCTL tuned pseudo-resistor between two nodes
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
L 4 -90 -10 -70 -10 {}
L 4 70 0 90 0 {}
L 4 -90 10 -70 10 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -70 -40 70 -40 {}
L 4 70 -40 70 40 {}
L 4 70 40 -70 40 {}
L 4 -70 40 -70 -40 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=S dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=X dir=inout}
B 5 -92.5 7.5 -87.5 12.5 {name=VCTL dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {S} -65 -16 0 0 0.2 0.2 {}
T {X} 65 -6 0 1 0.2 0.2 {}
T {VCTL} -65 4 0 0 0.2 0.2 {}
T {VDD} 5 -38 0 0 0.2 0.2 {}
T {VSS} 5 26 0 0 0.2 0.2 {}
T {@symname} -65 45 0 0 0.25 0.25 {}
T {@name} -65 -60 0 0 0.25 0.25 {}
