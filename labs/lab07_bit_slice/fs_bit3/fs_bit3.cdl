* fs_bit3: bit 3 of the pulse counter's 7-bit down-counter (thesis 3.5.4, appendix figure 7.1), SG13G2 sizes.
* Written from the circuit description by make_cells.py, not extracted.
.SUBCKT fs_bit3 CLK A0 A1 A2 PRE_N CLR B BN VDD VSS
*.PININFO CLK:I A0:I A1:I A2:I PRE_N:I CLR:I B:O BN:O VDD:B VSS:B
* Carry-lookahead stage (lab 6, thesis figure 3.10): NAND PP, PMOS CLK at VDD to x, the input PMOS
* in parallel from x to nd (1.22um each), NMOS CLK pre-discharges nd; SP: NMOS nd pulls ci to VSS,
* PMOS nd and CLK in series pull it to VDD while CLK is low: ci = A0 & A1 & A2.
MPC0 x CLK VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MPA0 nd A0 x VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MPA1 nd A1 x VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MPA2 nd A2 x VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MNC0 nd CLK VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPC1 y1 nd VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MPC2 ci CLK y1 VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MNC1 ci nd VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* Toggle (lab 5, thesis figures 3.11, 3.14, 3.16): SP, PN and SN with the carry transistors (gate ci),
* the dual-inverter locking loop, preset PMOS and clear NMOS, the output inverter BN = !B.
MN0 spon B VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP0 spop B VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MP1 spon CLK spop VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MP2 pno CLK VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MN1 pn1 CLK VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN2 pn2 ci pn1 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN3 pno spon pn2 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP3 B pno VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MN4 sn pno VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN5 sn2 ci sn VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN6 B CLK sn2 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN7 B spon sn VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP4 B spop VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP5 B PRE_N VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MN8 B CLR VSS VSS sg13_lv_nmos m=1 w=0.45u l=0.13u ng=1
MP6 BN B VDD VDD sg13_lv_pmos m=1 w=2.44u l=0.13u ng=2
MN9 BN B VSS VSS sg13_lv_nmos m=1 w=1.28u l=0.13u ng=2
.ENDS
