v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -110 70 -110 {}
L 4 70 -110 70 110 {}
L 4 70 110 -70 110 {}
L 4 -70 110 -70 -110 {}
L 4 -30 -130 -30 -110 {}
T {VDD} -27 -105 0 0 0.2 0.2 {}
L 4 -30 130 -30 110 {}
T {VSS} -27 92 0 0 0.2 0.2 {}
L 4 -90 -80 -70 -80 {}
T {CLK} -65 -87 0 0 0.2 0.2 {}
L 4 -90 -40 -70 -40 {}
T {A0} -65 -47 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
T {A1} -65 -7 0 0 0.2 0.2 {}
L 4 -90 40 -70 40 {}
T {PRE_N} -65 33 0 0 0.2 0.2 {}
L 4 -90 80 -70 80 {}
T {CLR} -65 73 0 0 0.2 0.2 {}
L 4 90 -80 70 -80 {}
T {B} 65 -87 0 1 0.2 0.2 {}
L 4 90 -40 70 -40 {}
T {BN} 65 -47 0 1 0.2 0.2 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=CLK dir=in}
B 5 -92.5 -42.5 -87.5 -37.5 {name=A0 dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=A1 dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=PRE_N dir=in}
B 5 -92.5 77.5 -87.5 82.5 {name=CLR dir=in}
B 5 87.5 -82.5 92.5 -77.5 {name=B dir=out}
B 5 87.5 -42.5 92.5 -37.5 {name=BN dir=out}
B 5 -32.5 -132.5 -27.5 -127.5 {name=VDD dir=inout}
B 5 -32.5 127.5 -27.5 132.5 {name=VSS dir=inout}
T {@symname} -65 140 0 0 0.2 0.2 {}
T {@name} -70 -150 0 0 0.2 0.2 {}
