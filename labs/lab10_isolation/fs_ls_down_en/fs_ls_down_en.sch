v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -70 0 0 {name=MPH
l=0.45u
w=1.26u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 580 -70 540 -70 {lab=A}
C {devices/lab_pin.sym} 540 -70 0 0 {name=l1 sig_type=std_logic lab=A}
N 620 -70 620 -100 {lab=VDD}
N 620 -100 620 -260 {lab=VDD}
N 620 -40 620 0 {lab=an}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 70 0 0 {name=MNH
l=0.45u
w=0.6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 580 70 540 70 {lab=A}
C {devices/lab_pin.sym} 540 70 0 0 {name=l2 sig_type=std_logic lab=A}
N 620 70 620 100 {lab=VSS}
N 620 100 620 150 {lab=VSS}
N 620 40 620 0 {lab=an}
N 620 0 650 0 {lab=an}
C {devices/lab_pin.sym} 650 0 2 0 {name=l3 sig_type=std_logic lab=an}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -70 0 0 {name=MPB
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 880 -70 840 -70 {lab=ISO}
C {devices/lab_pin.sym} 840 -70 0 0 {name=l4 sig_type=std_logic lab=ISO}
N 920 -70 926 -70 {lab=VDD}
N 926 -70 926 -260 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -180 0 0 {name=MPA
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 880 -180 840 -180 {lab=an}
C {devices/lab_pin.sym} 840 -180 0 0 {name=l5 sig_type=std_logic lab=an}
N 920 -180 920 -210 {lab=VDD}
N 920 -100 920 -125 {lab=pstk}
N 920 -125 920 -150 {lab=pstk}
C {devices/lab_pin.sym} 920 -125 2 0 {name=l6 sig_type=std_logic lab=pstk}
N 920 -210 920 -260 {lab=VDD}
N 920 -40 920 0 {lab=nn}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 70 0 0 {name=MNA
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 880 70 840 70 {lab=an}
C {devices/lab_pin.sym} 840 70 0 0 {name=l7 sig_type=std_logic lab=an}
N 920 70 920 100 {lab=VSS}
N 920 100 920 150 {lab=VSS}
N 920 40 920 0 {lab=nn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 70 0 0 {name=MNB
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 70 1140 70 {lab=ISO}
C {devices/lab_pin.sym} 1140 70 0 0 {name=l8 sig_type=std_logic lab=ISO}
N 1220 70 1220 100 {lab=VSS}
N 1220 100 1220 150 {lab=VSS}
N 1220 40 1220 0 {lab=nn}
N 920 0 1220 0 {lab=nn}
N 1220 0 1250 0 {lab=nn}
C {devices/lab_pin.sym} 1250 0 2 0 {name=l9 sig_type=std_logic lab=nn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -70 0 0 {name=MP1
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1480 -70 1440 -70 {lab=nn}
C {devices/lab_pin.sym} 1440 -70 0 0 {name=l10 sig_type=std_logic lab=nn}
N 1520 -70 1520 -100 {lab=VDD}
N 1520 -100 1520 -260 {lab=VDD}
N 1520 -40 1520 0 {lab=y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 70 0 0 {name=MN1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1480 70 1440 70 {lab=nn}
C {devices/lab_pin.sym} 1440 70 0 0 {name=l11 sig_type=std_logic lab=nn}
N 1520 70 1520 100 {lab=VSS}
N 1520 100 1520 150 {lab=VSS}
N 1520 40 1520 0 {lab=y1}
N 1520 0 1550 0 {lab=y1}
C {devices/lab_pin.sym} 1550 0 2 0 {name=l12 sig_type=std_logic lab=y1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -70 0 0 {name=MP2
l=0.13u
w=2.44u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 -70 1740 -70 {lab=y1}
C {devices/lab_pin.sym} 1740 -70 0 0 {name=l13 sig_type=std_logic lab=y1}
N 1820 -70 1820 -100 {lab=VDD}
N 1820 -100 1820 -260 {lab=VDD}
N 1820 -40 1820 0 {lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 70 0 0 {name=MN2
l=0.13u
w=1.28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1780 70 1740 70 {lab=y1}
C {devices/lab_pin.sym} 1740 70 0 0 {name=l14 sig_type=std_logic lab=y1}
N 1820 70 1820 100 {lab=VSS}
N 1820 100 1820 150 {lab=VSS}
N 1820 40 1820 0 {lab=Y}
N 1820 0 1850 0 {lab=Y}
C {devices/lab_pin.sym} 1850 0 2 0 {name=l15 sig_type=std_logic lab=Y}
N 480 -260 2000 -260 {lab=VDD}
C {devices/lab_pin.sym} 480 -260 0 0 {name=l16 sig_type=std_logic lab=VDD}
N 480 150 2000 150 {lab=VSS}
C {devices/lab_pin.sym} 480 150 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 300 -260 0 0 {name=p18 lab=A}
C {devices/ipin.sym} 300 -220 0 0 {name=p19 lab=ISO}
C {devices/opin.sym} 300 -180 0 0 {name=p20 lab=Y}
C {devices/iopin.sym} 300 -140 0 0 {name=p21 lab=VDD}
C {devices/iopin.sym} 300 -100 0 0 {name=p22 lab=VSS}
T {fs_ls_down_en: 3.3-to-1.2 V shifter with clamp-low enable (Y = A & !ISO)} 240 -370 0 0 0.5 0.5 {}
T {drawn from the hand netlist fs_ls_down_en.cdl by forge/schematic.py} 240 -335 0 0 0.3 0.3 {}
