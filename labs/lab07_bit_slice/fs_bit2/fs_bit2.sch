v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -70 0 0 {name=MPC0
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 580 -70 540 -70 {lab=CLK}
C {devices/lab_pin.sym} 540 -70 0 0 {name=l1 sig_type=std_logic lab=CLK}
N 620 -70 620 -100 {lab=VDD}
N 620 -100 620 -260 {lab=VDD}
N 620 -40 620 0 {lab=x}
N 620 0 650 0 {lab=x}
C {devices/lab_pin.sym} 650 0 2 0 {name=l2 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -70 0 0 {name=MPA0
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 880 -70 840 -70 {lab=A0}
C {devices/lab_pin.sym} 840 -70 0 0 {name=l3 sig_type=std_logic lab=A0}
N 920 -70 926 -70 {lab=VDD}
N 926 -70 926 -260 {lab=VDD}
N 920 -100 920 -130 {lab=x}
C {devices/lab_pin.sym} 920 -130 2 0 {name=l4 sig_type=std_logic lab=x}
N 920 -40 920 0 {lab=nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 70 0 0 {name=MNC0
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 880 70 840 70 {lab=CLK}
C {devices/lab_pin.sym} 840 70 0 0 {name=l5 sig_type=std_logic lab=CLK}
N 920 70 920 100 {lab=VSS}
N 920 100 920 370 {lab=VSS}
N 920 40 920 0 {lab=nd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -70 0 0 {name=MPA1
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 -70 1140 -70 {lab=A1}
C {devices/lab_pin.sym} 1140 -70 0 0 {name=l6 sig_type=std_logic lab=A1}
N 1220 -70 1226 -70 {lab=VDD}
N 1226 -70 1226 -260 {lab=VDD}
N 1220 -100 1220 -130 {lab=x}
C {devices/lab_pin.sym} 1220 -130 2 0 {name=l7 sig_type=std_logic lab=x}
N 1220 -40 1220 0 {lab=nd}
N 920 0 1220 0 {lab=nd}
N 1220 0 1250 0 {lab=nd}
C {devices/lab_pin.sym} 1250 0 2 0 {name=l8 sig_type=std_logic lab=nd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -70 0 0 {name=MPC2
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1480 -70 1440 -70 {lab=CLK}
C {devices/lab_pin.sym} 1440 -70 0 0 {name=l9 sig_type=std_logic lab=CLK}
N 1520 -70 1526 -70 {lab=VDD}
N 1526 -70 1526 -260 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -180 0 0 {name=MPC1
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1480 -180 1440 -180 {lab=nd}
C {devices/lab_pin.sym} 1440 -180 0 0 {name=l10 sig_type=std_logic lab=nd}
N 1520 -180 1520 -210 {lab=VDD}
N 1520 -100 1520 -125 {lab=y1}
N 1520 -125 1520 -150 {lab=y1}
C {devices/lab_pin.sym} 1520 -125 2 0 {name=l11 sig_type=std_logic lab=y1}
N 1520 -210 1520 -260 {lab=VDD}
N 1520 -40 1520 0 {lab=ci}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 70 0 0 {name=MNC1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1480 70 1440 70 {lab=nd}
C {devices/lab_pin.sym} 1440 70 0 0 {name=l12 sig_type=std_logic lab=nd}
N 1520 70 1520 100 {lab=VSS}
N 1520 100 1520 370 {lab=VSS}
N 1520 40 1520 0 {lab=ci}
N 1520 0 1550 0 {lab=ci}
C {devices/lab_pin.sym} 1550 0 2 0 {name=l13 sig_type=std_logic lab=ci}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -70 0 0 {name=MP1
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 -70 1740 -70 {lab=CLK}
C {devices/lab_pin.sym} 1740 -70 0 0 {name=l14 sig_type=std_logic lab=CLK}
N 1820 -70 1826 -70 {lab=VDD}
N 1826 -70 1826 -260 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -180 0 0 {name=MP0
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 -180 1740 -180 {lab=B}
C {devices/lab_pin.sym} 1740 -180 0 0 {name=l15 sig_type=std_logic lab=B}
N 1820 -180 1820 -210 {lab=VDD}
N 1820 -100 1820 -125 {lab=spop}
N 1820 -125 1820 -150 {lab=spop}
C {devices/lab_pin.sym} 1820 -125 2 0 {name=l16 sig_type=std_logic lab=spop}
N 1820 -210 1820 -260 {lab=VDD}
N 1820 -40 1820 0 {lab=spon}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 70 0 0 {name=MN0
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1780 70 1740 70 {lab=B}
C {devices/lab_pin.sym} 1740 70 0 0 {name=l17 sig_type=std_logic lab=B}
N 1820 70 1820 100 {lab=VSS}
N 1820 100 1820 370 {lab=VSS}
N 1820 40 1820 0 {lab=spon}
N 1820 0 1850 0 {lab=spon}
C {devices/lab_pin.sym} 1850 0 2 0 {name=l18 sig_type=std_logic lab=spon}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -70 0 0 {name=MP2
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2080 -70 2040 -70 {lab=CLK}
C {devices/lab_pin.sym} 2040 -70 0 0 {name=l19 sig_type=std_logic lab=CLK}
N 2120 -70 2120 -100 {lab=VDD}
N 2120 -100 2120 -260 {lab=VDD}
N 2120 -40 2120 0 {lab=pno}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 70 0 0 {name=MN3
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2080 70 2040 70 {lab=spon}
C {devices/lab_pin.sym} 2040 70 0 0 {name=l20 sig_type=std_logic lab=spon}
N 2120 70 2126 70 {lab=VSS}
N 2126 70 2126 370 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 180 0 0 {name=MN2
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2080 180 2040 180 {lab=ci}
C {devices/lab_pin.sym} 2040 180 0 0 {name=l21 sig_type=std_logic lab=ci}
N 2120 180 2126 180 {lab=VSS}
N 2126 180 2126 370 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 290 0 0 {name=MN1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2080 290 2040 290 {lab=CLK}
C {devices/lab_pin.sym} 2040 290 0 0 {name=l22 sig_type=std_logic lab=CLK}
N 2120 290 2120 320 {lab=VSS}
N 2120 100 2120 125 {lab=pn2}
N 2120 125 2120 150 {lab=pn2}
C {devices/lab_pin.sym} 2120 125 2 0 {name=l23 sig_type=std_logic lab=pn2}
N 2120 210 2120 235 {lab=pn1}
N 2120 235 2120 260 {lab=pn1}
C {devices/lab_pin.sym} 2120 235 2 0 {name=l24 sig_type=std_logic lab=pn1}
N 2120 320 2120 370 {lab=VSS}
N 2120 40 2120 0 {lab=pno}
N 2120 0 2150 0 {lab=pno}
C {devices/lab_pin.sym} 2150 0 2 0 {name=l25 sig_type=std_logic lab=pno}
N 480 -260 2300 -260 {lab=VDD}
C {devices/lab_pin.sym} 480 -260 0 0 {name=l26 sig_type=std_logic lab=VDD}
N 480 370 2300 370 {lab=VSS}
C {devices/lab_pin.sym} 480 370 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 720 0 0 {name=MP3
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 580 720 540 720 {lab=pno}
C {devices/lab_pin.sym} 540 720 0 0 {name=l28 sig_type=std_logic lab=pno}
N 620 720 620 690 {lab=VDD}
N 620 690 620 530 {lab=VDD}
N 620 750 620 790 {lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 860 0 0 {name=MN6
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 860 540 860 {lab=CLK}
C {devices/lab_pin.sym} 540 860 0 0 {name=l29 sig_type=std_logic lab=CLK}
N 620 860 626 860 {lab=VSS}
N 626 860 626 1160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 970 0 0 {name=MN5
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 970 540 970 {lab=ci}
C {devices/lab_pin.sym} 540 970 0 0 {name=l30 sig_type=std_logic lab=ci}
N 620 970 626 970 {lab=VSS}
N 626 970 626 1160 {lab=VSS}
N 620 890 620 915 {lab=sn2}
N 620 915 620 940 {lab=sn2}
C {devices/lab_pin.sym} 620 915 2 0 {name=l31 sig_type=std_logic lab=sn2}
N 620 1000 620 1030 {lab=sn}
C {devices/lab_pin.sym} 620 1030 2 0 {name=l32 sig_type=std_logic lab=sn}
N 620 830 620 790 {lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 720 0 0 {name=MP4
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 880 720 840 720 {lab=spop}
C {devices/lab_pin.sym} 840 720 0 0 {name=l33 sig_type=std_logic lab=spop}
N 920 720 920 690 {lab=VDD}
N 920 690 920 530 {lab=VDD}
N 920 750 920 790 {lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 860 0 0 {name=MN7
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 880 860 840 860 {lab=spon}
C {devices/lab_pin.sym} 840 860 0 0 {name=l34 sig_type=std_logic lab=spon}
N 920 860 926 860 {lab=VSS}
N 926 860 926 1160 {lab=VSS}
N 920 890 920 920 {lab=sn}
C {devices/lab_pin.sym} 920 920 2 0 {name=l35 sig_type=std_logic lab=sn}
N 920 830 920 790 {lab=B}
N 620 790 920 790 {lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 720 0 0 {name=MP5
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 720 1140 720 {lab=PRE_N}
C {devices/lab_pin.sym} 1140 720 0 0 {name=l36 sig_type=std_logic lab=PRE_N}
N 1220 720 1220 690 {lab=VDD}
N 1220 690 1220 530 {lab=VDD}
N 1220 750 1220 790 {lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 860 0 0 {name=MN8
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 860 1140 860 {lab=CLR}
C {devices/lab_pin.sym} 1140 860 0 0 {name=l37 sig_type=std_logic lab=CLR}
N 1220 860 1220 890 {lab=VSS}
N 1220 890 1220 1160 {lab=VSS}
N 1220 830 1220 790 {lab=B}
N 920 790 1220 790 {lab=B}
N 1220 790 1250 790 {lab=B}
C {devices/lab_pin.sym} 1250 790 2 0 {name=l38 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 860 0 0 {name=MN4
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1480 860 1440 860 {lab=pno}
C {devices/lab_pin.sym} 1440 860 0 0 {name=l39 sig_type=std_logic lab=pno}
N 1520 860 1520 890 {lab=VSS}
N 1520 890 1520 1160 {lab=VSS}
N 1520 830 1520 790 {lab=sn}
N 1520 790 1550 790 {lab=sn}
C {devices/lab_pin.sym} 1550 790 2 0 {name=l40 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 720 0 0 {name=MP6
l=0.13u
w=2.44u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 720 1740 720 {lab=B}
C {devices/lab_pin.sym} 1740 720 0 0 {name=l41 sig_type=std_logic lab=B}
N 1820 720 1820 690 {lab=VDD}
N 1820 690 1820 530 {lab=VDD}
N 1820 750 1820 790 {lab=BN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 860 0 0 {name=MN9
l=0.13u
w=1.28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1780 860 1740 860 {lab=B}
C {devices/lab_pin.sym} 1740 860 0 0 {name=l42 sig_type=std_logic lab=B}
N 1820 860 1820 890 {lab=VSS}
N 1820 890 1820 1160 {lab=VSS}
N 1820 830 1820 790 {lab=BN}
N 1820 790 1850 790 {lab=BN}
C {devices/lab_pin.sym} 1850 790 2 0 {name=l43 sig_type=std_logic lab=BN}
N 480 530 2300 530 {lab=VDD}
C {devices/lab_pin.sym} 480 530 0 0 {name=l44 sig_type=std_logic lab=VDD}
N 480 1160 2300 1160 {lab=VSS}
C {devices/lab_pin.sym} 480 1160 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 300 -260 0 0 {name=p46 lab=CLK}
C {devices/ipin.sym} 300 -220 0 0 {name=p47 lab=A0}
C {devices/ipin.sym} 300 -180 0 0 {name=p48 lab=A1}
C {devices/ipin.sym} 300 -140 0 0 {name=p49 lab=PRE_N}
C {devices/ipin.sym} 300 -100 0 0 {name=p50 lab=CLR}
C {devices/opin.sym} 300 -60 0 0 {name=p51 lab=B}
C {devices/opin.sym} 300 -20 0 0 {name=p52 lab=BN}
C {devices/iopin.sym} 300 20 0 0 {name=p53 lab=VDD}
C {devices/iopin.sym} 300 60 0 0 {name=p54 lab=VSS}
T {fs_bit2: Counter bit slice, bit 2 (the carry-lookahead stage of bits 0-1, then the toggle)} 240 -370 0 0 0.5 0.5 {}
T {drawn from the hand netlist fs_bit2.cdl by forge/schematic.py} 240 -335 0 0 0.3 0.3 {}
