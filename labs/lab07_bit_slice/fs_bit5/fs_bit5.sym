v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -170 70 -170 {}
L 4 70 -170 70 170 {}
L 4 70 170 -70 170 {}
L 4 -70 170 -70 -170 {}
L 4 -30 -190 -30 -170 {}
T {VDD} -27 -165 0 0 0.2 0.2 {}
L 4 -30 190 -30 170 {}
T {VSS} -27 152 0 0 0.2 0.2 {}
L 4 -90 -140 -70 -140 {}
T {CLK} -65 -147 0 0 0.2 0.2 {}
L 4 -90 -100 -70 -100 {}
T {A0} -65 -107 0 0 0.2 0.2 {}
L 4 -90 -60 -70 -60 {}
T {A1} -65 -67 0 0 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
T {A2} -65 -27 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
T {A3} -65 13 0 0 0.2 0.2 {}
L 4 -90 60 -70 60 {}
T {A4} -65 53 0 0 0.2 0.2 {}
L 4 -90 100 -70 100 {}
T {PRE_N} -65 93 0 0 0.2 0.2 {}
L 4 -90 140 -70 140 {}
T {CLR} -65 133 0 0 0.2 0.2 {}
L 4 90 -140 70 -140 {}
T {B} 65 -147 0 1 0.2 0.2 {}
L 4 90 -100 70 -100 {}
T {BN} 65 -107 0 1 0.2 0.2 {}
B 5 -92.5 -142.5 -87.5 -137.5 {name=CLK dir=in}
B 5 -92.5 -102.5 -87.5 -97.5 {name=A0 dir=in}
B 5 -92.5 -62.5 -87.5 -57.5 {name=A1 dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=A2 dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=A3 dir=in}
B 5 -92.5 57.5 -87.5 62.5 {name=A4 dir=in}
B 5 -92.5 97.5 -87.5 102.5 {name=PRE_N dir=in}
B 5 -92.5 137.5 -87.5 142.5 {name=CLR dir=in}
B 5 87.5 -142.5 92.5 -137.5 {name=B dir=out}
B 5 87.5 -102.5 92.5 -97.5 {name=BN dir=out}
B 5 -32.5 -192.5 -27.5 -187.5 {name=VDD dir=inout}
B 5 -32.5 187.5 -27.5 192.5 {name=VSS dir=inout}
T {@symname} -65 200 0 0 0.2 0.2 {}
T {@name} -70 -210 0 0 0.2 0.2 {}
