v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -30 70 -30 {}
L 4 70 -30 70 30 {}
L 4 70 30 -70 30 {}
L 4 -70 30 -70 -30 {}
L 4 -30 -50 -30 -30 {}
T {VDD} -27 -25 0 0 0.2 0.2 {}
L 4 10 -50 10 -30 {}
T {VDDH} 13 -25 0 0 0.2 0.2 {}
L 4 -30 50 -30 30 {}
T {VSS} -27 12 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
T {A} -65 -7 0 0 0.2 0.2 {}
L 4 90 0 70 0 {}
T {Y} 65 -7 0 1 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=A dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=Y dir=out}
B 5 -32.5 -52.5 -27.5 -47.5 {name=VDD dir=inout}
B 5 7.5 -52.5 12.5 -47.5 {name=VDDH dir=inout}
B 5 -32.5 47.5 -27.5 52.5 {name=VSS dir=inout}
T {@symname} -65 60 0 0 0.2 0.2 {}
T {@name} -70 -70 0 0 0.2 0.2 {}
