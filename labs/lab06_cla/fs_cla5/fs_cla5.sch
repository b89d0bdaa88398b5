v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -70 0 0 {name=MP0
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
C {sg13g2_pr/sg13_lv_nmos.sym} 900 70 0 0 {name=MN0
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
N 920 100 920 150 {lab=VSS}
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
N 2120 0 2150 0 {lab=nd}
C {devices/lab_pin.sym} 2150 0 2 0 {name=l14 sig_type=std_logic lab=nd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -70 0 0 {name=MP2
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2380 -70 2340 -70 {lab=CLK}
C {devices/lab_pin.sym} 2340 -70 0 0 {name=l15 sig_type=std_logic lab=CLK}
N 2420 -70 2426 -70 {lab=VDD}
N 2426 -70 2426 -260 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -180 0 0 {name=MP1
l=0.13u
w=1.22u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2380 -180 2340 -180 {lab=nd}
C {devices/lab_pin.sym} 2340 -180 0 0 {name=l16 sig_type=std_logic lab=nd}
N 2420 -180 2420 -210 {lab=VDD}
N 2420 -100 2420 -125 {lab=y1}
N 2420 -125 2420 -150 {lab=y1}
C {devices/lab_pin.sym} 2420 -125 2 0 {name=l17 sig_type=std_logic lab=y1}
N 2420 -210 2420 -260 {lab=VDD}
N 2420 -40 2420 0 {lab=CO}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 70 0 0 {name=MN1
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2380 70 2340 70 {lab=nd}
C {devices/lab_pin.sym} 2340 70 0 0 {name=l18 sig_type=std_logic lab=nd}
N 2420 70 2420 100 {lab=VSS}
N 2420 100 2420 150 {lab=VSS}
N 2420 40 2420 0 {lab=CO}
N 2420 0 2450 0 {lab=CO}
C {devices/lab_pin.sym} 2450 0 2 0 {name=l19 sig_type=std_logic lab=CO}
N 480 -260 2600 -260 {lab=VDD}
C {devices/lab_pin.sym} 480 -260 0 0 {name=l20 sig_type=std_logic lab=VDD}
N 480 150 2600 150 {lab=VSS}
C {devices/lab_pin.sym} 480 150 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 300 -260 0 0 {name=p22 lab=CLK}
C {devices/ipin.sym} 300 -220 0 0 {name=p23 lab=A0}
C {devices/ipin.sym} 300 -180 0 0 {name=p24 lab=A1}
C {devices/ipin.sym} 300 -140 0 0 {name=p25 lab=A2}
C {devices/ipin.sym} 300 -100 0 0 {name=p26 lab=A3}
C {devices/ipin.sym} 300 -60 0 0 {name=p27 lab=A4}
C {devices/opin.sym} 300 -20 0 0 {name=p28 lab=CO}
C {devices/iopin.sym} 300 20 0 0 {name=p29 lab=VDD}
C {devices/iopin.sym} 300 60 0 0 {name=p30 lab=VSS}
T {fs_cla5: Carry-lookahead stage, 5 inputs (NAND precharge PP + SP)} 240 -370 0 0 0.5 0.5 {}
T {drawn from the hand netlist fs_cla5.cdl by forge/schematic.py} 240 -335 0 0 0.3 0.3 {}
