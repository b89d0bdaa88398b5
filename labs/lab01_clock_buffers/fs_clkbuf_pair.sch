v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -70 0 0 {name=MPG0A
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 580 -70 540 -70 {lab=B7}
C {devices/lab_pin.sym} 540 -70 0 0 {name=l1 sig_type=std_logic lab=B7}
N 620 -70 620 -100 {lab=VDD}
N 620 -100 620 -150 {lab=VDD}
N 620 -40 620 0 {lab=g0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 70 0 0 {name=MNG0B
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 70 540 70 {lab=CLK}
C {devices/lab_pin.sym} 540 70 0 0 {name=l2 sig_type=std_logic lab=CLK}
N 620 70 626 70 {lab=VSS}
N 626 70 626 260 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=MNG0A
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 180 540 180 {lab=B7}
C {devices/lab_pin.sym} 540 180 0 0 {name=l3 sig_type=std_logic lab=B7}
N 620 180 620 210 {lab=VSS}
N 620 100 620 125 {lab=nstk}
N 620 125 620 150 {lab=nstk}
C {devices/lab_pin.sym} 620 125 2 0 {name=l4 sig_type=std_logic lab=nstk}
N 620 210 620 260 {lab=VSS}
N 620 40 620 0 {lab=g0}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -70 0 0 {name=MPG0B
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 880 -70 840 -70 {lab=CLK}
C {devices/lab_pin.sym} 840 -70 0 0 {name=l5 sig_type=std_logic lab=CLK}
N 920 -70 920 -100 {lab=VDD}
N 920 -100 920 -150 {lab=VDD}
N 920 -40 920 0 {lab=g0}
N 620 0 920 0 {lab=g0}
N 920 0 950 0 {lab=g0}
C {devices/lab_pin.sym} 950 0 2 0 {name=l6 sig_type=std_logic lab=g0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -70 0 0 {name=MPG1
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 -70 1140 -70 {lab=g0}
C {devices/lab_pin.sym} 1140 -70 0 0 {name=l7 sig_type=std_logic lab=g0}
N 1220 -70 1220 -100 {lab=VDD}
N 1220 -100 1220 -150 {lab=VDD}
N 1220 -40 1220 0 {lab=g1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 70 0 0 {name=MNG1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 70 1140 70 {lab=g0}
C {devices/lab_pin.sym} 1140 70 0 0 {name=l8 sig_type=std_logic lab=g0}
N 1220 70 1220 100 {lab=VSS}
N 1220 100 1220 260 {lab=VSS}
N 1220 40 1220 0 {lab=g1}
N 1220 0 1250 0 {lab=g1}
C {devices/lab_pin.sym} 1250 0 2 0 {name=l9 sig_type=std_logic lab=g1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -70 0 0 {name=MPG2
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1480 -70 1440 -70 {lab=g1}
C {devices/lab_pin.sym} 1440 -70 0 0 {name=l10 sig_type=std_logic lab=g1}
N 1520 -70 1520 -100 {lab=VDD}
N 1520 -100 1520 -150 {lab=VDD}
N 1520 -40 1520 0 {lab=g2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 70 0 0 {name=MNG2
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1480 70 1440 70 {lab=g1}
C {devices/lab_pin.sym} 1440 70 0 0 {name=l11 sig_type=std_logic lab=g1}
N 1520 70 1520 100 {lab=VSS}
N 1520 100 1520 260 {lab=VSS}
N 1520 40 1520 0 {lab=g2}
N 1520 0 1550 0 {lab=g2}
C {devices/lab_pin.sym} 1550 0 2 0 {name=l12 sig_type=std_logic lab=g2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -70 0 0 {name=MPG3
l=0.13u
w=2.44u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1780 -70 1740 -70 {lab=g2}
C {devices/lab_pin.sym} 1740 -70 0 0 {name=l13 sig_type=std_logic lab=g2}
N 1820 -70 1820 -100 {lab=VDD}
N 1820 -100 1820 -150 {lab=VDD}
N 1820 -40 1820 0 {lab=g3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 70 0 0 {name=MNG3
l=0.13u
w=1.28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1780 70 1740 70 {lab=g2}
C {devices/lab_pin.sym} 1740 70 0 0 {name=l14 sig_type=std_logic lab=g2}
N 1820 70 1820 100 {lab=VSS}
N 1820 100 1820 260 {lab=VSS}
N 1820 40 1820 0 {lab=g3}
N 1820 0 1850 0 {lab=g3}
C {devices/lab_pin.sym} 1850 0 2 0 {name=l15 sig_type=std_logic lab=g3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -70 0 0 {name=MPG4
l=0.13u
w=4.88u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2080 -70 2040 -70 {lab=g3}
C {devices/lab_pin.sym} 2040 -70 0 0 {name=l16 sig_type=std_logic lab=g3}
N 2120 -70 2120 -100 {lab=VDD}
N 2120 -100 2120 -150 {lab=VDD}
N 2120 -40 2120 0 {lab=g4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 70 0 0 {name=MNG4
l=0.13u
w=2.56u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2080 70 2040 70 {lab=g3}
C {devices/lab_pin.sym} 2040 70 0 0 {name=l17 sig_type=std_logic lab=g3}
N 2120 70 2120 100 {lab=VSS}
N 2120 100 2120 260 {lab=VSS}
N 2120 40 2120 0 {lab=g4}
N 2120 0 2150 0 {lab=g4}
C {devices/lab_pin.sym} 2150 0 2 0 {name=l18 sig_type=std_logic lab=g4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -70 0 0 {name=MPG5
l=0.13u
w=9.76u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2380 -70 2340 -70 {lab=g4}
C {devices/lab_pin.sym} 2340 -70 0 0 {name=l19 sig_type=std_logic lab=g4}
N 2420 -70 2420 -100 {lab=VDD}
N 2420 -100 2420 -150 {lab=VDD}
N 2420 -40 2420 0 {lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 70 0 0 {name=MNG5
l=0.13u
w=5.12u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2380 70 2340 70 {lab=g4}
C {devices/lab_pin.sym} 2340 70 0 0 {name=l20 sig_type=std_logic lab=g4}
N 2420 70 2420 100 {lab=VSS}
N 2420 100 2420 260 {lab=VSS}
N 2420 40 2420 0 {lab=CLKB}
N 2420 0 2450 0 {lab=CLKB}
C {devices/lab_pin.sym} 2450 0 2 0 {name=l21 sig_type=std_logic lab=CLKB}
N 480 -150 2600 -150 {lab=VDD}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l22 sig_type=std_logic lab=VDD}
N 480 260 2600 260 {lab=VSS}
C {devices/lab_pin.sym} 480 260 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPS1
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 580 500 540 500 {lab=CLK}
C {devices/lab_pin.sym} 540 500 0 0 {name=l24 sig_type=std_logic lab=CLK}
N 620 500 620 470 {lab=VDD}
N 620 470 620 420 {lab=VDD}
N 620 530 620 570 {lab=s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=MNS1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 580 640 540 640 {lab=CLK}
C {devices/lab_pin.sym} 540 640 0 0 {name=l25 sig_type=std_logic lab=CLK}
N 620 640 620 670 {lab=VSS}
N 620 670 620 830 {lab=VSS}
N 620 610 620 570 {lab=s1}
N 620 570 650 570 {lab=s1}
C {devices/lab_pin.sym} 650 570 2 0 {name=l26 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MPS2
l=0.13u
w=2.44u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 880 500 840 500 {lab=s1}
C {devices/lab_pin.sym} 840 500 0 0 {name=l27 sig_type=std_logic lab=s1}
N 920 500 920 470 {lab=VDD}
N 920 470 920 420 {lab=VDD}
N 920 530 920 570 {lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 640 0 0 {name=MNS2
l=0.13u
w=1.28u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 880 640 840 640 {lab=s1}
C {devices/lab_pin.sym} 840 640 0 0 {name=l28 sig_type=std_logic lab=s1}
N 920 640 920 670 {lab=VSS}
N 920 670 920 830 {lab=VSS}
N 920 610 920 570 {lab=s2}
N 920 570 950 570 {lab=s2}
C {devices/lab_pin.sym} 950 570 2 0 {name=l29 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MPS3
l=0.13u
w=4.88u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 500 1140 500 {lab=s2}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l30 sig_type=std_logic lab=s2}
N 1220 500 1220 470 {lab=VDD}
N 1220 470 1220 420 {lab=VDD}
N 1220 530 1220 570 {lab=s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 640 0 0 {name=MNS3
l=0.13u
w=2.56u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1180 640 1140 640 {lab=s2}
C {devices/lab_pin.sym} 1140 640 0 0 {name=l31 sig_type=std_logic lab=s2}
N 1220 640 1220 670 {lab=VSS}
N 1220 670 1220 830 {lab=VSS}
N 1220 610 1220 570 {lab=s3}
N 1220 570 1250 570 {lab=s3}
C {devices/lab_pin.sym} 1250 570 2 0 {name=l32 sig_type=std_logic lab=s3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MPS4
l=0.13u
w=9.76u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1480 500 1440 500 {lab=s3}
C {devices/lab_pin.sym} 1440 500 0 0 {name=l33 sig_type=std_logic lab=s3}
N 1520 500 1520 470 {lab=VDD}
N 1520 470 1520 420 {lab=VDD}
N 1520 530 1520 570 {lab=CLKSTA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 640 0 0 {name=MNS4
l=0.13u
w=5.12u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1480 640 1440 640 {lab=s3}
C {devices/lab_pin.sym} 1440 640 0 0 {name=l34 sig_type=std_logic lab=s3}
N 1520 640 1520 670 {lab=VSS}
N 1520 670 1520 830 {lab=VSS}
N 1520 610 1520 570 {lab=CLKSTA}
N 1520 570 1550 570 {lab=CLKSTA}
C {devices/lab_pin.sym} 1550 570 2 0 {name=l35 sig_type=std_logic lab=CLKSTA}
N 480 420 2600 420 {lab=VDD}
C {devices/lab_pin.sym} 480 420 0 0 {name=l36 sig_type=std_logic lab=VDD}
N 480 830 2600 830 {lab=VSS}
C {devices/lab_pin.sym} 480 830 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 300 -150 0 0 {name=p38 lab=B7}
C {devices/ipin.sym} 300 -110 0 0 {name=p39 lab=CLK}
C {devices/opin.sym} 300 -70 0 0 {name=p40 lab=CLKB}
C {devices/opin.sym} 300 -30 0 0 {name=p41 lab=CLKSTA}
C {devices/iopin.sym} 300 10 0 0 {name=p42 lab=VDD}
C {devices/iopin.sym} 300 50 0 0 {name=p43 lab=VSS}
T {fs_clkbuf_pair: clock buffer pair (gated CLKB, free-running CLKSTA)} 240 -260 0 0 0.5 0.5 {}
T {drawn from the hand netlist fs_clkbuf_pair.cdl by forge/schematic.py} 240 -225 0 0 0.3 0.3 {}
