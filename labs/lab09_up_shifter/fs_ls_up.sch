v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -70 0 0 {name=MPL
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 580 -70 540 -70 {lab=A}
C {devices/lab_pin.sym} 540 -70 0 0 {name=l1 sig_type=std_logic lab=A}
N 620 -70 620 -100 {lab=VDD}
N 620 -100 620 -210 {lab=VDD}
N 620 -40 620 0 {lab=A_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 70 0 0 {name=MNL
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 70 540 70 {lab=A}
C {devices/lab_pin.sym} 540 70 0 0 {name=l2 sig_type=std_logic lab=A}
N 620 70 620 100 {lab=VSS}
N 620 100 620 150 {lab=VSS}
N 620 40 620 0 {lab=A_b}
N 620 0 650 0 {lab=A_b}
C {devices/lab_pin.sym} 650 0 2 0 {name=l3 sig_type=std_logic lab=A_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -70 0 0 {name=MP1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 880 -70 840 -70 {lab=Z}
C {devices/lab_pin.sym} 840 -70 0 0 {name=l4 sig_type=std_logic lab=Z}
N 920 -70 920 -100 {lab=VDDH}
N 920 -100 920 -150 {lab=VDDH}
N 920 -40 920 0 {lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 70 0 0 {name=MN1
l=0.45u
w=2.56u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 880 70 840 70 {lab=A}
C {devices/lab_pin.sym} 840 70 0 0 {name=l5 sig_type=std_logic lab=A}
N 920 70 920 100 {lab=VSS}
N 920 100 920 150 {lab=VSS}
N 920 40 920 0 {lab=X}
N 920 0 950 0 {lab=X}
C {devices/lab_pin.sym} 950 0 2 0 {name=l6 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -70 0 0 {name=MP2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1180 -70 1140 -70 {lab=X}
C {devices/lab_pin.sym} 1140 -70 0 0 {name=l7 sig_type=std_logic lab=X}
N 1220 -70 1220 -100 {lab=VDDH}
N 1220 -100 1220 -150 {lab=VDDH}
N 1220 -40 1220 0 {lab=Z}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 70 0 0 {name=MN2
l=0.45u
w=2.56u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1180 70 1140 70 {lab=A_b}
C {devices/lab_pin.sym} 1140 70 0 0 {name=l8 sig_type=std_logic lab=A_b}
N 1220 70 1220 100 {lab=VSS}
N 1220 100 1220 150 {lab=VSS}
N 1220 40 1220 0 {lab=Z}
N 1220 0 1250 0 {lab=Z}
C {devices/lab_pin.sym} 1250 0 2 0 {name=l9 sig_type=std_logic lab=Z}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -70 0 0 {name=MPO
l=0.45u
w=0.64u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1480 -70 1440 -70 {lab=X}
C {devices/lab_pin.sym} 1440 -70 0 0 {name=l10 sig_type=std_logic lab=X}
N 1520 -70 1520 -100 {lab=VDDH}
N 1520 -100 1520 -150 {lab=VDDH}
N 1520 -40 1520 0 {lab=Y}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 70 0 0 {name=MNO
l=0.45u
w=0.64u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1480 70 1440 70 {lab=X}
C {devices/lab_pin.sym} 1440 70 0 0 {name=l11 sig_type=std_logic lab=X}
N 1520 70 1520 100 {lab=VSS}
N 1520 100 1520 150 {lab=VSS}
N 1520 40 1520 0 {lab=Y}
N 1520 0 1550 0 {lab=Y}
C {devices/lab_pin.sym} 1550 0 2 0 {name=l12 sig_type=std_logic lab=Y}
N 480 -150 1700 -150 {lab=VDDH}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l13 sig_type=std_logic lab=VDDH}
N 480 -210 1700 -210 {lab=VDD}
C {devices/lab_pin.sym} 480 -210 0 0 {name=l14 sig_type=std_logic lab=VDD}
N 480 150 1700 150 {lab=VSS}
C {devices/lab_pin.sym} 480 150 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 300 -150 0 0 {name=p16 lab=A}
C {devices/opin.sym} 300 -110 0 0 {name=p17 lab=Y}
C {devices/iopin.sym} 300 -70 0 0 {name=p18 lab=VDD}
C {devices/iopin.sym} 300 -30 0 0 {name=p19 lab=VDDH}
C {devices/iopin.sym} 300 10 0 0 {name=p20 lab=VSS}
T {fs_ls_up: 1.2-to-3.3 V cross-coupled up shifter} 240 -320 0 0 0.5 0.5 {}
T {drawn from the hand netlist fs_ls_up.cdl by forge/schematic.py} 240 -285 0 0 0.3 0.3 {}
