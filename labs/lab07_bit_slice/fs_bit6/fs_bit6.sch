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
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -70 0 0 {name=MPA2
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1480 -70 1440 -70 {lab=A2}
C {devices/lab_pin.sym} 1440 -70 0 0 {name=l8 sig_type=std_logic lab=A2}
N 1520 -70 1526 -70 {lab=VDD}
N 1526 -70 1526 -260 {lab=VDD}
N 1520 -100 1520 -130 {lab=x}
C {devices/lab_pin.sym} 1520 -130 2 0 {name=l9 sig_type=std_logic lab=x}
N 1520 -40 1520 0 {lab=nd}
N 1220 0 1520 0 {lab=nd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -70 0 0 {name=MPA3
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 -70 1740 -70 {lab=A3}
C {devices/lab_pin.sym} 1740 -70 0 0 {name=l10 sig_type=std_logic lab=A3}
N 1820 -70 1826 -70 {lab=VDD}
N 1826 -70 1826 -260 {lab=VDD}
N 1820 -100 1820 -130 {lab=x}
C {devices/lab_pin.sym} 1820 -130 2 0 {name=l11 sig_type=std_logic lab=x}
N 1820 -40 1820 0 {lab=nd}
N 1520 0 1820 0 {lab=nd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -70 0 0 {name=MPA4
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2080 -70 2040 -70 {lab=A4}
C {devices/lab_pin.sym} 2040 -70 0 0 {name=l12 sig_type=std_logic lab=A4}
N 2120 -70 2126 -70 {lab=VDD}
N 2126 -70 2126 -260 {lab=VDD}
N 2120 -100 2120 -130 {lab=x}
C {devices/lab_pin.sym} 2120 -130 2 0 {name=l13 sig_type=std_logic lab=x}
N 2120 -40 2120 0 {lab=nd}
N 1820 0 2120 0 {lab=nd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -70 0 0 {name=MPA5
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2380 -70 2340 -70 {lab=A5}
C {devices/lab_pin.sym} 2340 -70 0 0 {name=l14 sig_type=std_logic lab=A5}
N 2420 -70 2426 -70 {lab=VDD}
N 2426 -70 2426 -260 {lab=VDD}
N 2420 -100 2420 -130 {lab=x}
C {devices/lab_pin.sym} 2420 -130 2 0 {name=l15 sig_type=std_logic lab=x}
N 2420 -40 2420 0 {lab=nd}
N 2120 0 2420 0 {lab=nd}
N 2420 0 2450 0 {lab=nd}
C {devices/lab_pin.sym} 2450 0 2 0 {name=l16 sig_type=std_logic lab=nd}
N 480 -260 2600 -260 {lab=VDD}
C {devices/lab_pin.sym} 480 -260 0 0 {name=l17 sig_type=std_logic lab=VDD}
N 480 370 2600 370 {lab=VSS}
C {devices/lab_pin.sym} 480 370 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 720 0 0 {name=MPC2
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 580 720 540 720 {lab=CLK}
C {devices/lab_pin.sym} 540 720 0 0 {name=l19 sig_type=std_logic lab=CLK}
N 620 720 626 720 {lab=VDD}
N 626 720 626 530 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 610 0 0 {name=MPC1
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 580 610 540 610 {lab=nd}
C {devices/lab_pin.sym} 540 610 0 0 {name=l20 sig_type=std_logic lab=nd}
N 620 610 620 580 {lab=VDD}
N 620 690 620 665 {lab=y1}
N 620 665 620 640 {lab=y1}
C {devices/lab_pin.sym} 620 665 2 0 {name=l21 sig_type=std_logic lab=y1}
N 620 580 620 530 {lab=VDD}
N 620 750 620 790 {lab=ci}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 860 0 0 {name=MNC1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 860 540 860 {lab=nd}
C {devices/lab_pin.sym} 540 860 0 0 {name=l22 sig_type=std_logic lab=nd}
N 620 860 620 890 {lab=VSS}
N 620 890 620 1160 {lab=VSS}
N 620 830 620 790 {lab=ci}
N 620 790 650 790 {lab=ci}
C {devices/lab_pin.sym} 650 790 2 0 {name=l23 sig_type=std_logic lab=ci}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 720 0 0 {name=MP1
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 880 720 840 720 {lab=CLK}
C {devices/lab_pin.sym} 840 720 0 0 {name=l24 sig_type=std_logic lab=CLK}
N 920 720 926 720 {lab=VDD}
N 926 720 926 530 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 610 0 0 {name=MP0
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 880 610 840 610 {lab=B}
C {devices/lab_pin.sym} 840 610 0 0 {name=l25 sig_type=std_logic lab=B}
N 920 610 920 580 {lab=VDD}
N 920 690 920 665 {lab=spop}
N 920 665 920 640 {lab=spop}
C {devices/lab_pin.sym} 920 665 2 0 {name=l26 sig_type=std_logic lab=spop}
N 920 580 920 530 {lab=VDD}
N 920 750 920 790 {lab=spon}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 860 0 0 {name=MN0
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 880 860 840 860 {lab=B}
C {devices/lab_pin.sym} 840 860 0 0 {name=l27 sig_type=std_logic lab=B}
N 920 860 920 890 {lab=VSS}
N 920 890 920 1160 {lab=VSS}
N 920 830 920 790 {lab=spon}
N 920 790 950 790 {lab=spon}
C {devices/lab_pin.sym} 950 790 2 0 {name=l28 sig_type=std_logic lab=spon}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 720 0 0 {name=MP2
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 720 1140 720 {lab=CLK}
C {devices/lab_pin.sym} 1140 720 0 0 {name=l29 sig_type=std_logic lab=CLK}
N 1220 720 1220 690 {lab=VDD}
N 1220 690 1220 530 {lab=VDD}
N 1220 750 1220 790 {lab=pno}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 860 0 0 {name=MN3
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 860 1140 860 {lab=spon}
C {devices/lab_pin.sym} 1140 860 0 0 {name=l30 sig_type=std_logic lab=spon}
N 1220 860 1226 860 {lab=VSS}
N 1226 860 1226 1160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 970 0 0 {name=MN2
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 970 1140 970 {lab=ci}
C {devices/lab_pin.sym} 1140 970 0 0 {name=l31 sig_type=std_logic lab=ci}
N 1220 970 1226 970 {lab=VSS}
N 1226 970 1226 1160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1080 0 0 {name=MN1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 1080 1140 1080 {lab=CLK}
C {devices/lab_pin.sym} 1140 1080 0 0 {name=l32 sig_type=std_logic lab=CLK}
N 1220 1080 1220 1110 {lab=VSS}
N 1220 890 1220 915 {lab=pn2}
N 1220 915 1220 940 {lab=pn2}
C {devices/lab_pin.sym} 1220 915 2 0 {name=l33 sig_type=std_logic lab=pn2}
N 1220 1000 1220 1025 {lab=pn1}
N 1220 1025 1220 1050 {lab=pn1}
C {devices/lab_pin.sym} 1220 1025 2 0 {name=l34 sig_type=std_logic lab=pn1}
N 1220 1110 1220 1160 {lab=VSS}
N 1220 830 1220 790 {lab=pno}
N 1220 790 1250 790 {lab=pno}
C {devices/lab_pin.sym} 1250 790 2 0 {name=l35 sig_type=std_logic lab=pno}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 720 0 0 {name=MP3
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1480 720 1440 720 {lab=pno}
C {devices/lab_pin.sym} 1440 720 0 0 {name=l36 sig_type=std_logic lab=pno}
N 1520 720 1520 690 {lab=VDD}
N 1520 690 1520 530 {lab=VDD}
N 1520 750 1520 790 {lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 860 0 0 {name=MN6
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1480 860 1440 860 {lab=CLK}
C {devices/lab_pin.sym} 1440 860 0 0 {name=l37 sig_type=std_logic lab=CLK}
N 1520 860 1526 860 {lab=VSS}
N 1526 860 1526 1160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 970 0 0 {name=MN5
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1480 970 1440 970 {lab=ci}
C {devices/lab_pin.sym} 1440 970 0 0 {name=l38 sig_type=std_logic lab=ci}
N 1520 970 1526 970 {lab=VSS}
N 1526 970 1526 1160 {lab=VSS}
N 1520 890 1520 915 {lab=sn2}
N 1520 915 1520 940 {lab=sn2}
C {devices/lab_pin.sym} 1520 915 2 0 {name=l39 sig_type=std_logic lab=sn2}
N 1520 1000 1520 1030 {lab=sn}
C {devices/lab_pin.sym} 1520 1030 2 0 {name=l40 sig_type=std_logic lab=sn}
N 1520 830 1520 790 {lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 720 0 0 {name=MP4
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 720 1740 720 {lab=spop}
C {devices/lab_pin.sym} 1740 720 0 0 {name=l41 sig_type=std_logic lab=spop}
N 1820 720 1820 690 {lab=VDD}
N 1820 690 1820 530 {lab=VDD}
N 1820 750 1820 790 {lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 860 0 0 {name=MN7
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1780 860 1740 860 {lab=spon}
C {devices/lab_pin.sym} 1740 860 0 0 {name=l42 sig_type=std_logic lab=spon}
N 1820 860 1826 860 {lab=VSS}
N 1826 860 1826 1160 {lab=VSS}
N 1820 890 1820 920 {lab=sn}
C {devices/lab_pin.sym} 1820 920 2 0 {name=l43 sig_type=std_logic lab=sn}
N 1820 830 1820 790 {lab=B}
N 1520 790 1820 790 {lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 720 0 0 {name=MP5
l=0.13u
w=0.60u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2080 720 2040 720 {lab=PRE_N}
C {devices/lab_pin.sym} 2040 720 0 0 {name=l44 sig_type=std_logic lab=PRE_N}
N 2120 720 2120 690 {lab=VDD}
N 2120 690 2120 530 {lab=VDD}
N 2120 750 2120 790 {lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 860 0 0 {name=MN8
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2080 860 2040 860 {lab=CLR}
C {devices/lab_pin.sym} 2040 860 0 0 {name=l45 sig_type=std_logic lab=CLR}
N 2120 860 2120 890 {lab=VSS}
N 2120 890 2120 1160 {lab=VSS}
N 2120 830 2120 790 {lab=B}
N 1820 790 2120 790 {lab=B}
N 2120 790 2150 790 {lab=B}
C {devices/lab_pin.sym} 2150 790 2 0 {name=l46 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 860 0 0 {name=MN4
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2380 860 2340 860 {lab=pno}
C {devices/lab_pin.sym} 2340 860 0 0 {name=l47 sig_type=std_logic lab=pno}
N 2420 860 2420 890 {lab=VSS}
N 2420 890 2420 1160 {lab=VSS}
N 2420 830 2420 790 {lab=sn}
N 2420 790 2450 790 {lab=sn}
C {devices/lab_pin.sym} 2450 790 2 0 {name=l48 sig_type=std_logic lab=sn}
N 480 530 2600 530 {lab=VDD}
C {devices/lab_pin.sym} 480 530 0 0 {name=l49 sig_type=std_logic lab=VDD}
N 480 1160 2600 1160 {lab=VSS}
C {devices/lab_pin.sym} 480 1160 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1510 0 0 {name=MP6
l=0.13u
w=2.44u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 580 1510 540 1510 {lab=B}
C {devices/lab_pin.sym} 540 1510 0 0 {name=l51 sig_type=std_logic lab=B}
N 620 1510 620 1480 {lab=VDD}
N 620 1480 620 1320 {lab=VDD}
N 620 1540 620 1580 {lab=BN}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1650 0 0 {name=MN9
l=0.13u
w=1.28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 1650 540 1650 {lab=B}
C {devices/lab_pin.sym} 540 1650 0 0 {name=l52 sig_type=std_logic lab=B}
N 620 1650 620 1680 {lab=VSS}
N 620 1680 620 1950 {lab=VSS}
N 620 1620 620 1580 {lab=BN}
N 620 1580 650 1580 {lab=BN}
C {devices/lab_pin.sym} 650 1580 2 0 {name=l53 sig_type=std_logic lab=BN}
N 480 1320 2600 1320 {lab=VDD}
C {devices/lab_pin.sym} 480 1320 0 0 {name=l54 sig_type=std_logic lab=VDD}
N 480 1950 2600 1950 {lab=VSS}
C {devices/lab_pin.sym} 480 1950 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 300 -260 0 0 {name=p56 lab=CLK}
C {devices/ipin.sym} 300 -220 0 0 {name=p57 lab=A0}
C {devices/ipin.sym} 300 -180 0 0 {name=p58 lab=A1}
C {devices/ipin.sym} 300 -140 0 0 {name=p59 lab=A2}
C {devices/ipin.sym} 300 -100 0 0 {name=p60 lab=A3}
C {devices/ipin.sym} 300 -60 0 0 {name=p61 lab=A4}
C {devices/ipin.sym} 300 -20 0 0 {name=p62 lab=A5}
C {devices/ipin.sym} 300 20 0 0 {name=p63 lab=PRE_N}
C {devices/ipin.sym} 300 60 0 0 {name=p64 lab=CLR}
C {devices/opin.sym} 300 100 0 0 {name=p65 lab=B}
C {devices/opin.sym} 300 140 0 0 {name=p66 lab=BN}
C {devices/iopin.sym} 300 180 0 0 {name=p67 lab=VDD}
C {devices/iopin.sym} 300 220 0 0 {name=p68 lab=VSS}
T {fs_bit6: Counter bit slice, bit 6 (the carry-lookahead stage of bits 0-5, then the toggle)} 240 -370 0 0 0.5 0.5 {}
T {drawn from the hand netlist fs_bit6.cdl by forge/schematic.py} 240 -335 0 0 0.3 0.3 {}
