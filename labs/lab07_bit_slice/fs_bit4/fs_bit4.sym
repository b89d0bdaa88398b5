v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -150 70 -150 {}
L 4 70 -150 70 150 {}
L 4 70 150 -70 150 {}
L 4 -70 150 -70 -150 {}
L 4 -30 -170 -30 -150 {}
T {VDD} -27 -145 0 0 0.2 0.2 {}
L 4 -30 170 -30 150 {}
T {VSS} -27 132 0 0 0.2 0.2 {}
L 4 -90 -120 -70 -120 {}
T {CLK} -65 -127 0 0 0.2 0.2 {}
L 4 -90 -80 -70 -80 {}
T {A0} -65 -87 0 0 0.2 0.2 {}
L 4 -90 -40 -70 -40 {}
T {A1} -65 -47 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
T {A2} -65 -7 0 0 0.2 0.2 {}
L 4 -90 40 -70 40 {}
T {A3} -65 33 0 0 0.2 0.2 {}
L 4 -90 80 -70 80 {}
T {PRE_N} -65 73 0 0 0.2 0.2 {}
L 4 -90 120 -70 120 {}
T {CLR} -65 113 0 0 0.2 0.2 {}
L 4 90 -120 70 -120 {}
T {B} 65 -127 0 1 0.2 0.2 {}
L 4 90 -80 70 -80 {}
T {BN} 65 -87 0 1 0.2 0.2 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=CLK dir=in}
B 5 -92.5 -82.5 -87.5 -77.5 {name=A0 dir=in}
B 5 -92.5 -42.5 -87.5 -37.5 {name=A1 dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=A2 dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=A3 dir=in}
B 5 -92.5 77.5 -87.5 82.5 {name=PRE_N dir=in}
B 5 -92.5 117.5 -87.5 122.5 {name=CLR dir=in}
B 5 87.5 -122.5 92.5 -117.5 {name=B dir=out}
B 5 87.5 -82.5 92.5 -77.5 {name=BN dir=out}
B 5 -32.5 -172.5 -27.5 -167.5 {name=VDD dir=inout}
B 5 -32.5 167.5 -27.5 172.5 {name=VSS dir=inout}
T {@symname} -65 180 0 0 0.2 0.2 {}
T {@name} -70 -190 0 0 0.2 0.2 {}
