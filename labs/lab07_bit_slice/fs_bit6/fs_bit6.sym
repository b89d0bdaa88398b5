v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -190 70 -190 {}
L 4 70 -190 70 190 {}
L 4 70 190 -70 190 {}
L 4 -70 190 -70 -190 {}
L 4 -30 -210 -30 -190 {}
T {VDD} -27 -185 0 0 0.2 0.2 {}
L 4 -30 210 -30 190 {}
T {VSS} -27 172 0 0 0.2 0.2 {}
L 4 -90 -160 -70 -160 {}
T {CLK} -65 -167 0 0 0.2 0.2 {}
L 4 -90 -120 -70 -120 {}
T {A0} -65 -127 0 0 0.2 0.2 {}
L 4 -90 -80 -70 -80 {}
T {A1} -65 -87 0 0 0.2 0.2 {}
L 4 -90 -40 -70 -40 {}
T {A2} -65 -47 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
T {A3} -65 -7 0 0 0.2 0.2 {}
L 4 -90 40 -70 40 {}
T {A4} -65 33 0 0 0.2 0.2 {}
L 4 -90 80 -70 80 {}
T {A5} -65 73 0 0 0.2 0.2 {}
L 4 -90 120 -70 120 {}
T {PRE_N} -65 113 0 0 0.2 0.2 {}
L 4 -90 160 -70 160 {}
T {CLR} -65 153 0 0 0.2 0.2 {}
L 4 90 -160 70 -160 {}
T {B} 65 -167 0 1 0.2 0.2 {}
L 4 90 -120 70 -120 {}
T {BN} 65 -127 0 1 0.2 0.2 {}
B 5 -92.5 -162.5 -87.5 -157.5 {name=CLK dir=in}
B 5 -92.5 -122.5 -87.5 -117.5 {name=A0 dir=in}
B 5 -92.5 -82.5 -87.5 -77.5 {name=A1 dir=in}
B 5 -92.5 -42.5 -87.5 -37.5 {name=A2 dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=A3 dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=A4 dir=in}
B 5 -92.5 77.5 -87.5 82.5 {name=A5 dir=in}
B 5 -92.5 117.5 -87.5 122.5 {name=PRE_N dir=in}
B 5 -92.5 157.5 -87.5 162.5 {name=CLR dir=in}
B 5 87.5 -162.5 92.5 -157.5 {name=B dir=out}
B 5 87.5 -122.5 92.5 -117.5 {name=BN dir=out}
B 5 -32.5 -212.5 -27.5 -207.5 {name=VDD dir=inout}
B 5 -32.5 207.5 -27.5 212.5 {name=VSS dir=inout}
T {@symname} -65 220 0 0 0.2 0.2 {}
T {@name} -70 -230 0 0 0.2 0.2 {}
