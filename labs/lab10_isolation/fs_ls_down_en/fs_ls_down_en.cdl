* fs_ls_down_en: 3.3-to-1.2 V shifter with clamp-low enable, Y = A & !ISO. Written by hand.
* Thick-oxide inverter on VDD (its gates take the 3.3 V input A) -> an = !A; NOR2(an, ISO) -> nn;
* two inverters (1, 2 fingers) nn -> y1 -> Y.
* HV: NMOS 2 x 0.30 um, PMOS 2 x 0.63 um, L 0.45 um. LV NOR2 and inverters: NMOS 0.64 um per finger, PMOS 1.22 um per finger, L 0.13 um.
.SUBCKT fs_ls_down_en A ISO Y VDD VSS
*.PININFO A:I ISO:I Y:O VDD:B VSS:B
MPH an A VDD VDD sg13_hv_pmos m=1 w=1.26u l=0.45u ng=2
MNH an A VSS VSS sg13_hv_nmos m=1 w=0.6u l=0.45u ng=2
MPA pstk an VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MPB nn ISO pstk VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MNA nn an VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MNB nn ISO VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP1 y1 nn VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MN1 y1 nn VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP2 Y y1 VDD VDD sg13_lv_pmos m=1 w=2.44u l=0.13u ng=2
MN2 Y y1 VSS VSS sg13_lv_nmos m=1 w=1.28u l=0.13u ng=2
.ENDS
