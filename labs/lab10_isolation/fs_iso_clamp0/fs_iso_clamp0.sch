v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -70 0 0 {name=MPI
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 580 -70 540 -70 {lab=ISO}
C {devices/lab_pin.sym} 540 -70 0 0 {name=l1 sig_type=std_logic lab=ISO}
N 620 -70 620 -100 {lab=VDD}
N 620 -100 620 -150 {lab=VDD}
N 620 -40 620 0 {lab=isob}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 70 0 0 {name=MNI
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 70 540 70 {lab=ISO}
C {devices/lab_pin.sym} 540 70 0 0 {name=l2 sig_type=std_logic lab=ISO}
N 620 70 620 100 {lab=VSS}
N 620 100 620 260 {lab=VSS}
N 620 40 620 0 {lab=isob}
N 620 0 650 0 {lab=isob}
C {devices/lab_pin.sym} 650 0 2 0 {name=l3 sig_type=std_logic lab=isob}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -70 0 0 {name=MPA
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 880 -70 840 -70 {lab=isob}
C {devices/lab_pin.sym} 840 -70 0 0 {name=l4 sig_type=std_logic lab=isob}
N 920 -70 920 -100 {lab=VDD}
N 920 -100 920 -150 {lab=VDD}
N 920 -40 920 0 {lab=nq}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 70 0 0 {name=MNB
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 880 70 840 70 {lab=D}
C {devices/lab_pin.sym} 840 70 0 0 {name=l5 sig_type=std_logic lab=D}
N 920 70 926 70 {lab=VSS}
N 926 70 926 260 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=MNA
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 880 180 840 180 {lab=isob}
C {devices/lab_pin.sym} 840 180 0 0 {name=l6 sig_type=std_logic lab=isob}
N 920 180 920 210 {lab=VSS}
N 920 100 920 125 {lab=nstk}
N 920 125 920 150 {lab=nstk}
C {devices/lab_pin.sym} 920 125 2 0 {name=l7 sig_type=std_logic lab=nstk}
N 920 210 920 260 {lab=VSS}
N 920 40 920 0 {lab=nq}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -70 0 0 {name=MPB
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 -70 1140 -70 {lab=D}
C {devices/lab_pin.sym} 1140 -70 0 0 {name=l8 sig_type=std_logic lab=D}
N 1220 -70 1220 -100 {lab=VDD}
N 1220 -100 1220 -150 {lab=VDD}
N 1220 -40 1220 0 {lab=nq}
N 920 0 1220 0 {lab=nq}
N 1220 0 1250 0 {lab=nq}
C {devices/lab_pin.sym} 1250 0 2 0 {name=l9 sig_type=std_logic lab=nq}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -70 0 0 {name=MPQ
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1480 -70 1440 -70 {lab=nq}
C {devices/lab_pin.sym} 1440 -70 0 0 {name=l10 sig_type=std_logic lab=nq}
N 1520 -70 1520 -100 {lab=VDD}
N 1520 -100 1520 -150 {lab=VDD}
N 1520 -40 1520 0 {lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 70 0 0 {name=MNQ
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1480 70 1440 70 {lab=nq}
C {devices/lab_pin.sym} 1440 70 0 0 {name=l11 sig_type=std_logic lab=nq}
N 1520 70 1520 100 {lab=VSS}
N 1520 100 1520 260 {lab=VSS}
N 1520 40 1520 0 {lab=Q}
N 1520 0 1550 0 {lab=Q}
C {devices/lab_pin.sym} 1550 0 2 0 {name=l12 sig_type=std_logic lab=Q}
N 480 -150 1700 -150 {lab=VDD}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 480 260 1700 260 {lab=VSS}
C {devices/lab_pin.sym} 480 260 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 300 -150 0 0 {name=p15 lab=D}
C {devices/ipin.sym} 300 -110 0 0 {name=p16 lab=ISO}
C {devices/opin.sym} 300 -70 0 0 {name=p17 lab=Q}
C {devices/iopin.sym} 300 -30 0 0 {name=p18 lab=VDD}
C {devices/iopin.sym} 300 10 0 0 {name=p19 lab=VSS}
T {fs_iso_clamp0: clamp-low isolation cell (Q = D & !ISO)} 240 -260 0 0 0.5 0.5 {}
T {drawn from the hand netlist fs_iso_clamp0.cdl by forge/schematic.py} 240 -225 0 0 0.3 0.3 {}
