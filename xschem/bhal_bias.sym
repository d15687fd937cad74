v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------
* bhal_bias.sym  trimmed bias currents and cascode voltages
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
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 -90 40 -70 40 {}
L 4 70 -30 90 -30 {}
L 4 70 -10 90 -10 {}
L 4 70 10 90 10 {}
L 4 70 30 90 30 {}
L 4 70 50 90 50 {}
L 4 -70 -70 70 -70 {}
L 4 70 -70 70 70 {}
L 4 70 70 -70 70 {}
L 4 -70 70 -70 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
B 5 -92.5 -42.5 -87.5 -37.5 {name=IREF dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=TRIM3 dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=TRIM2 dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=TRIM1 dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=TRIM0 dir=in}
B 5 87.5 -32.5 92.5 -27.5 {name=VBP dir=out}
B 5 87.5 -12.5 92.5 -7.5 {name=VBPC dir=out}
B 5 87.5 7.5 92.5 12.5 {name=VBNC dir=out}
B 5 87.5 27.5 92.5 32.5 {name=VBN dir=out}
B 5 87.5 47.5 92.5 52.5 {name=ISR dir=out}
T {VDD} 5 -68 0 0 0.2 0.2 {}
T {VSS} 5 56 0 0 0.2 0.2 {}
T {IREF} -65 -46 0 0 0.2 0.2 {}
T {TRIM3} -65 -26 0 0 0.2 0.2 {}
T {TRIM2} -65 -6 0 0 0.2 0.2 {}
T {TRIM1} -65 14 0 0 0.2 0.2 {}
T {TRIM0} -65 34 0 0 0.2 0.2 {}
T {VBP} 65 -36 0 1 0.2 0.2 {}
T {VBPC} 65 -16 0 1 0.2 0.2 {}
T {VBNC} 65 4 0 1 0.2 0.2 {}
T {VBN} 65 24 0 1 0.2 0.2 {}
T {ISR} 65 44 0 1 0.2 0.2 {}
T {@symname} -65 75 0 0 0.25 0.25 {}
T {@name} -65 -90 0 0 0.25 0.25 {}
