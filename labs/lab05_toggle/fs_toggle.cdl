* fs_toggle: the TSPC toggle of the pulse counter (thesis 3.5.2, figures 3.11, 3.14, 3.16; 2.2.2;
* 6.1), SG13G2 sizes. Written by hand from the circuit description, not extracted.
* SP (CLK low evaluates): NMOS bi pulls spon low; PMOS bi (at VDD, inner node spop) and CLK in series
*   pull spon high.
* PN (CLK low precharges pno; CLK high evaluates): PMOS CLK precharges pno; NMOS spon, CI and CLK (at
*   VSS) in series discharge it.
* SN (CLK high evaluates): PMOS pno pulls bi high; NMOS CLK, CI and pno (at VSS, inner node sn) in
*   series pull bi low. CI low: pno stays precharged and the SN stack is cut, bi is kept.
* Dual-inverter locking loop (2 x minimum width): NMOS spon from bi to sn (through the SN's pno
*   NMOS to VSS), PMOS spop from VDD to bi: bi is held static while CI is low.
* Programming (3 x minimum width): PMOS PRE_N (active low) pulls bi to VDD, NMOS CLR pulls it to VSS.
* Output inverter (thesis 6.1: the counter counts down): BN = !bi. B is bi itself.
.SUBCKT fs_toggle CLK CI PRE_N CLR B BN VDD VSS
*.PININFO CLK:I CI:I PRE_N:I CLR:I B:O BN:O VDD:B VSS:B
MN0 spon B VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP0 spop B VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MP1 spon CLK spop VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MP2 pno CLK VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MN1 pn1 CLK VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN2 pn2 CI pn1 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN3 pno spon pn2 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MP3 B pno VDD VDD sg13_lv_pmos m=1 w=1.22u l=0.13u ng=1
MN4 sn pno VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN5 sn2 CI sn VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN6 B CLK sn2 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN7 B spon sn VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP4 B spop VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP5 B PRE_N VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MN8 B CLR VSS VSS sg13_lv_nmos m=1 w=0.45u l=0.13u ng=1
MP6 BN B VDD VDD sg13_lv_pmos m=1 w=2.44u l=0.13u ng=2
MN9 BN B VSS VSS sg13_lv_nmos m=1 w=1.28u l=0.13u ng=2
.ENDS
