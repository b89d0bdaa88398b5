* fs_tspc_pff: P-flip-flop of the pulse counter (thesis 3.5.3, figure 3.18): PP, SP and the full
* latch FL(N). Written by hand from the circuit description, not extracted.
* PP: NMOS gated by CLK pre-discharges ppo; PMOS CLK (at VDD) and D (at ppo) in series charge it.
* SP: NMOS gated by ppo pulls spo to VSS; PMOS ppo (at VDD) and CLK (at spo) in series pull it high.
* FL(N): NMOS spo (at VSS) and CLK (at QN) in series pull QN low; PMOS spo (at VDD) and ppo (at QN)
* in series pull it high. ppo is low only while CLK is high (or D stayed high), so QN changes only
* while CLK is high: the PMOS gated by ppo is what makes FL a full latch.
* Per finger: NMOS W 0.64 um, PMOS W 1.22 um, L 0.13 um; the C2MOS stage PMOS 0.74 um.
.SUBCKT fs_tspc_pff CLK D QN VDD VSS
*.PININFO CLK:I D:I QN:O VDD:B VSS:B
MN0 ppo CLK VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP0 x CLK VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MP1 ppo D x VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MN1 spo ppo VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP2 y1 ppo VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MP3 spo CLK y1 VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MN2 z2 spo VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN3 QN CLK z2 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP4 z1 spo VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MP5 QN ppo z1 VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
.ENDS
