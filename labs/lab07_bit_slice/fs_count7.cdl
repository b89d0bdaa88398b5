* fs_count7: the pulse counter's 7-bit down-counter (thesis 2.2.1, 3.5.4, figure 2.3), the bit slices b0 .. b6
* stacked in one column: bit i's carry-lookahead stage takes BN0 .. BN(i-1), bit 0's carry in is tied high.
* Each bit counts down at the rising CLK edge when every lower bit is 0; PRE_Ni / CLRi program it.
* Written by hand from the circuit description, not extracted.
.INCLUDE fs_bit0/fs_bit0.cdl
.INCLUDE fs_bit1/fs_bit1.cdl
.INCLUDE fs_bit2/fs_bit2.cdl
.INCLUDE fs_bit3/fs_bit3.cdl
.INCLUDE fs_bit4/fs_bit4.cdl
.INCLUDE fs_bit5/fs_bit5.cdl
.INCLUDE fs_bit6/fs_bit6.cdl
.SUBCKT fs_count7 CLK PRE_N0 PRE_N1 PRE_N2 PRE_N3 PRE_N4 PRE_N5 PRE_N6 CLR0 CLR1 CLR2 CLR3 CLR4 CLR5 CLR6 B0 B1 B2 B3 B4 B5 B6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 VDD VSS
X0 CLK PRE_N0 CLR0 B0 BN0 VDD VSS fs_bit0
X1 CLK BN0 PRE_N1 CLR1 B1 BN1 VDD VSS fs_bit1
X2 CLK BN0 BN1 PRE_N2 CLR2 B2 BN2 VDD VSS fs_bit2
X3 CLK BN0 BN1 BN2 PRE_N3 CLR3 B3 BN3 VDD VSS fs_bit3
X4 CLK BN0 BN1 BN2 BN3 PRE_N4 CLR4 B4 BN4 VDD VSS fs_bit4
X5 CLK BN0 BN1 BN2 BN3 BN4 PRE_N5 CLR5 B5 BN5 VDD VSS fs_bit5
X6 CLK BN0 BN1 BN2 BN3 BN4 BN5 PRE_N6 CLR6 B6 BN6 VDD VSS fs_bit6
.ENDS
