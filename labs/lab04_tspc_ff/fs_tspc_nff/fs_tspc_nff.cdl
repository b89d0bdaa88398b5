* fs_tspc_nff: N-flip-flop of the pulse counter (thesis 3.5.3, figure 3.17): PN, SN and the full
* latch FL(P). Written by hand from the circuit description, not extracted.
* PN: PMOS gated by CLK precharges pno; NMOS CLK (at VSS) and D (at pno) in series discharge it.
* SN: PMOS gated by pno pulls sno to VDD; NMOS pno (at VSS) and CLK (at sno) in series pull it low.
* FL(P): PMOS sno (at VDD) and CLK (at QN) in series pull QN high; NMOS sno (at VSS) and pno (at QN)
* in series pull it low. pno is high only while CLK is low (or D stayed low), so QN changes only
* while CLK is low: the NMOS gated by pno is what makes FL a full latch.
* Per finger: NMOS W 0.64 um, PMOS W 1.22 um, L 0.13 um; the C2MOS stage NMOS 0.40, PMOS 0.74 um.
.SUBCKT fs_tspc_nff CLK D QN VDD VSS
*.PININFO CLK:I D:I QN:O VDD:B VSS:B
MP0 pno CLK VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MN0 x CLK VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN1 pno D x VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP1 sno pno VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MN2 y1 pno VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MN3 sno CLK y1 VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MP2 z1 sno VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MP3 QN CLK z1 VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MN4 z2 sno VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN5 QN pno z2 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
.ENDS
