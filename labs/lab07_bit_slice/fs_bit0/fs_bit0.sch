v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -70 0 0 {name=MP1
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 580 -70 540 -70 {lab=CLK}
C {devices/lab_pin.sym} 540 -70 0 0 {name=l1 sig_type=std_logic lab=CLK}
N 620 -70 626 -70 {lab=VDD}
N 626 -70 626 -260 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -180 0 0 {name=MP0
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 580 -180 540 -180 {lab=B}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l2 sig_type=std_logic lab=B}
N 620 -180 620 -210 {lab=VDD}
N 620 -100 620 -125 {lab=spop}
N 620 -125 620 -150 {lab=spop}
C {devices/lab_pin.sym} 620 -125 2 0 {name=l3 sig_type=std_logic lab=spop}
N 620 -210 620 -260 {lab=VDD}
N 620 -40 620 0 {lab=spon}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 70 0 0 {name=MN0
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 70 540 70 {lab=B}
C {devices/lab_pin.sym} 540 70 0 0 {name=l4 sig_type=std_logic lab=B}
N 620 70 620 100 {lab=VSS}
N 620 100 620 370 {lab=VSS}
N 620 40 620 0 {lab=spon}
N 620 0 650 0 {lab=spon}
C {devices/lab_pin.sym} 650 0 2 0 {name=l5 sig_type=std_logic lab=spon}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -70 0 0 {name=MP2
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 880 -70 840 -70 {lab=CLK}
C {devices/lab_pin.sym} 840 -70 0 0 {name=l6 sig_type=std_logic lab=CLK}
N 920 -70 920 -100 {lab=VDD}
N 920 -100 920 -260 {lab=VDD}
N 920 -40 920 0 {lab=pno}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 70 0 0 {name=MN3
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 880 70 840 70 {lab=spon}
C {devices/lab_pin.sym} 840 70 0 0 {name=l7 sig_type=std_logic lab=spon}
N 920 70 926 70 {lab=VSS}
N 926 70 926 370 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 180 0 0 {name=MN2
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 880 180 840 180 {lab=VDD}
C {devices/lab_pin.sym} 840 180 0 0 {name=l8 sig_type=std_logic lab=VDD}
N 920 180 926 180 {lab=VSS}
N 926 180 926 370 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 290 0 0 {name=MN1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 880 290 840 290 {lab=CLK}
C {devices/lab_pin.sym} 840 290 0 0 {name=l9 sig_type=std_logic lab=CLK}
N 920 290 920 320 {lab=VSS}
N 920 100 920 125 {lab=pn2}
N 920 125 920 150 {lab=pn2}
C {devices/lab_pin.sym} 920 125 2 0 {name=l10 sig_type=std_logic lab=pn2}
N 920 210 920 235 {lab=pn1}
N 920 235 920 260 {lab=pn1}
C {devices/lab_pin.sym} 920 235 2 0 {name=l11 sig_type=std_logic lab=pn1}
N 920 320 920 370 {lab=VSS}
N 920 40 920 0 {lab=pno}
N 920 0 950 0 {lab=pno}
C {devices/lab_pin.sym} 950 0 2 0 {name=l12 sig_type=std_logic lab=pno}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -70 0 0 {name=MP3
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 -70 1140 -70 {lab=pno}
C {devices/lab_pin.sym} 1140 -70 0 0 {name=l13 sig_type=std_logic lab=pno}
N 1220 -70 1220 -100 {lab=VDD}
N 1220 -100 1220 -260 {lab=VDD}
N 1220 -40 1220 0 {lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 70 0 0 {name=MN6
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 70 1140 70 {lab=CLK}
C {devices/lab_pin.sym} 1140 70 0 0 {name=l14 sig_type=std_logic lab=CLK}
N 1220 70 1226 70 {lab=VSS}
N 1226 70 1226 370 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 180 0 0 {name=MN5
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 180 1140 180 {lab=VDD}
C {devices/lab_pin.sym} 1140 180 0 0 {name=l15 sig_type=std_logic lab=VDD}
N 1220 180 1226 180 {lab=VSS}
N 1226 180 1226 370 {lab=VSS}
N 1220 100 1220 125 {lab=sn2}
N 1220 125 1220 150 {lab=sn2}
C {devices/lab_pin.sym} 1220 125 2 0 {name=l16 sig_type=std_logic lab=sn2}
N 1220 210 1220 240 {lab=sn}
C {devices/lab_pin.sym} 1220 240 2 0 {name=l17 sig_type=std_logic lab=sn}
N 1220 40 1220 0 {lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -70 0 0 {name=MP4
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1480 -70 1440 -70 {lab=spop}
C {devices/lab_pin.sym} 1440 -70 0 0 {name=l18 sig_type=std_logic lab=spop}
N 1520 -70 1520 -100 {lab=VDD}
N 1520 -100 1520 -260 {lab=VDD}
N 1520 -40 1520 0 {lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 70 0 0 {name=MN7
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1480 70 1440 70 {lab=spon}
C {devices/lab_pin.sym} 1440 70 0 0 {name=l19 sig_type=std_logic lab=spon}
N 1520 70 1526 70 {lab=VSS}
N 1526 70 1526 370 {lab=VSS}
N 1520 100 1520 130 {lab=sn}
C {devices/lab_pin.sym} 1520 130 2 0 {name=l20 sig_type=std_logic lab=sn}
N 1520 40 1520 0 {lab=B}
N 1220 0 1520 0 {lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -70 0 0 {name=MP5
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 -70 1740 -70 {lab=PRE_N}
C {devices/lab_pin.sym} 1740 -70 0 0 {name=l21 sig_type=std_logic lab=PRE_N}
N 1820 -70 1820 -100 {lab=VDD}
N 1820 -100 1820 -260 {lab=VDD}
N 1820 -40 1820 0 {lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 70 0 0 {name=MN8
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1780 70 1740 70 {lab=CLR}
C {devices/lab_pin.sym} 1740 70 0 0 {name=l22 sig_type=std_logic lab=CLR}
N 1820 70 1820 100 {lab=VSS}
N 1820 100 1820 370 {lab=VSS}
N 1820 40 1820 0 {lab=B}
N 1520 0 1820 0 {lab=B}
N 1820 0 1850 0 {lab=B}
C {devices/lab_pin.sym} 1850 0 2 0 {name=l23 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 70 0 0 {name=MN4
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2080 70 2040 70 {lab=pno}
C {devices/lab_pin.sym} 2040 70 0 0 {name=l24 sig_type=std_logic lab=pno}
N 2120 70 2120 100 {lab=VSS}
N 2120 100 2120 370 {lab=VSS}
N 2120 40 2120 0 {lab=sn}
N 2120 0 2150 0 {lab=sn}
C {devices/lab_pin.sym} 2150 0 2 0 {name=l25 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -70 0 0 {name=MP6
l=0.13u
w=2.44u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2380 -70 2340 -70 {lab=B}
C {devices/lab_pin.sym} 2340 -70 0 0 {name=l26 sig_type=std_logic lab=B}
N 2420 -70 2420 -100 {lab=VDD}
N 2420 -100 2420 -260 {lab=VDD}
N 2420 -40 2420 0 {lab=BN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 70 0 0 {name=MN9
l=0.13u
w=1.28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2380 70 2340 70 {lab=B}
C {devices/lab_pin.sym} 2340 70 0 0 {name=l27 sig_type=std_logic lab=B}
N 2420 70 2420 100 {lab=VSS}
N 2420 100 2420 370 {lab=VSS}
N 2420 40 2420 0 {lab=BN}
N 2420 0 2450 0 {lab=BN}
C {devices/lab_pin.sym} 2450 0 2 0 {name=l28 sig_type=std_logic lab=BN}
N 480 -260 2600 -260 {lab=VDD}
C {devices/lab_pin.sym} 480 -260 0 0 {name=l29 sig_type=std_logic lab=VDD}
N 480 370 2600 370 {lab=VSS}
C {devices/lab_pin.sym} 480 370 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 300 -260 0 0 {name=p31 lab=CLK}
C {devices/ipin.sym} 300 -220 0 0 {name=p32 lab=PRE_N}
C {devices/ipin.sym} 300 -180 0 0 {name=p33 lab=CLR}
C {devices/opin.sym} 300 -140 0 0 {name=p34 lab=B}
C {devices/opin.sym} 300 -100 0 0 {name=p35 lab=BN}
C {devices/iopin.sym} 300 -60 0 0 {name=p36 lab=VDD}
C {devices/iopin.sym} 300 -20 0 0 {name=p37 lab=VSS}
T {fs_bit0: Counter bit slice, bit 0 (no carry-lookahead stage (carry in tied high), then the toggle)} 240 -370 0 0 0.5 0.5 {}
T {drawn from the hand netlist fs_bit0.cdl by forge/schematic.py} 240 -335 0 0 0.3 0.3 {}
