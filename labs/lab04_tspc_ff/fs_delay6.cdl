* fs_delay6: the delay element of the thesis's static-to-dynamic block (section 6.1, appendix figures
* 7.7-7.10): six P-flip-flops in series, each QN = !D taken at the rising clock edge, so Q = D six
* rising edges later. Written by hand from the circuit description, not extracted.
.INCLUDE fs_tspc_pff/fs_tspc_pff.cdl
.SUBCKT fs_delay6 CLK D Q VDD VSS
X1 CLK D n1 VDD VSS fs_tspc_pff
X2 CLK n1 n2 VDD VSS fs_tspc_pff
X3 CLK n2 n3 VDD VSS fs_tspc_pff
X4 CLK n3 n4 VDD VSS fs_tspc_pff
X5 CLK n4 n5 VDD VSS fs_tspc_pff
X6 CLK n5 Q VDD VSS fs_tspc_pff
.ENDS
