v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 70 -70 70 70 {}
L 4 70 70 -70 70 {}
L 4 -70 70 -70 -70 {}
L 4 -30 -90 -30 -70 {}
T {VDD} -27 -65 0 0 0.2 0.2 {}
L 4 -30 90 -30 70 {}
T {VSS} -27 52 0 0 0.2 0.2 {}
L 4 -90 -40 -70 -40 {}
T {CLK} -65 -47 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
T {PRE_N} -65 -7 0 0 0.2 0.2 {}
L 4 -90 40 -70 40 {}
T {CLR} -65 33 0 0 0.2 0.2 {}
L 4 90 -40 70 -40 {}
T {B} 65 -47 0 1 0.2 0.2 {}
L 4 90 0 70 0 {}
T {BN} 65 -7 0 1 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=CLK dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=PRE_N dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=CLR dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=B dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=BN dir=out}
B 5 -32.5 -92.5 -27.5 -87.5 {name=VDD dir=inout}
B 5 -32.5 87.5 -27.5 92.5 {name=VSS dir=inout}
T {@symname} -65 100 0 0 0.2 0.2 {}
T {@name} -70 -110 0 0 0.2 0.2 {}
