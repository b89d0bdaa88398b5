* fs_cla5: carry-lookahead stage of the pulse counter for 5 inputs (thesis 3.5.1, figure 3.10),
* SG13G2 sizes. Written from the circuit description by make_cells.py, not extracted.
* NAND PP: PMOS CLK at VDD to x, the input PMOS in parallel from x to nd (each 1.22 um: the first
* NAND's worst case copied, thesis 6.1); NMOS CLK pre-discharges nd. SP: NMOS nd pulls CO to VSS, PMOS nd
* (at VDD) and CLK (at CO) in series pull it to VDD.
.SUBCKT fs_cla5 CLK A0 A1 A2 A3 A4 CO VDD VSS
*.PININFO CLK:I A0:I A1:I A2:I A3:I A4:I CO:O VDD:B VSS:B
MP0 x CLK VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MPA0 nd A0 x VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MPA1 nd A1 x VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MPA2 nd A2 x VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MPA3 nd A3 x VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MPA4 nd A4 x VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MN0 nd CLK VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP1 y1 nd VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MP2 CO CLK y1 VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MN1 CO nd VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
.ENDS
