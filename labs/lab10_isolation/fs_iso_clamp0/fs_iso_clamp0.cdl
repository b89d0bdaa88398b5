* fs_iso_clamp0: clamp-low isolation cell, Q = D & !ISO (output low while ISO is high).
* Written by hand, not extracted. ISO inverter -> isob; NAND2(isob, D) -> nq; inverter -> Q.
* Per finger: NMOS W 0.64 um, PMOS W 1.22 um, L 0.13 um.
.SUBCKT fs_iso_clamp0 D ISO Q VDD VSS
*.PININFO D:I ISO:I Q:O VDD:B VSS:B
MPI isob ISO VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MNI isob ISO VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPA nq isob VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MPB nq D VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MNA nstk isob VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MNB nq D nstk VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MPQ Q nq VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MNQ Q nq VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
.ENDS
