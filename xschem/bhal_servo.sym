v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* bhal_servo.sym  servo amplifier of the VCTL tuning loop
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
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 70 0 90 0 {}
L 4 -90 20 -70 20 {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=INP dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=INN dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=OUT dir=out}
B 5 -92.5 17.5 -87.5 22.5 {name=VBP dir=in}
T {VDD} 5 -48 0 0 0.2 0.2 {}
T {VSS} 5 36 0 0 0.2 0.2 {}
T {INP} -65 -26 0 0 0.2 0.2 {}
T {INN} -65 -6 0 0 0.2 0.2 {}
T {OUT} 65 -6 0 1 0.2 0.2 {}
T {VBP} -65 14 0 0 0.2 0.2 {}
T {@symname} -65 55 0 0 0.25 0.25 {}
T {@name} -65 -70 0 0 0.25 0.25 {}
