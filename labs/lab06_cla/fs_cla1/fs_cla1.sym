v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
L 4 -30 -70 -30 -50 {}
T {VDD} -27 -45 0 0 0.2 0.2 {}
L 4 -30 70 -30 50 {}
T {VSS} -27 32 0 0 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
T {CLK} -65 -27 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
T {A0} -65 13 0 0 0.2 0.2 {}
L 4 90 -20 70 -20 {}
T {CO} 65 -27 0 1 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=CLK dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=A0 dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=CO dir=out}
B 5 -32.5 -72.5 -27.5 -67.5 {name=VDD dir=inout}
B 5 -32.5 67.5 -27.5 72.5 {name=VSS dir=inout}
T {@symname} -65 80 0 0 0.2 0.2 {}
T {@name} -70 -90 0 0 0.2 0.2 {}
