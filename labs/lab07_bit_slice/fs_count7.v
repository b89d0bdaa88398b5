// fs_count7: the pulse counter's 7-bit down-counter (thesis 2.2.1, 3.5.4, figure 2.3): bit slices b0 .. b6,
// bit i's carry-lookahead stage reads the lower bits' complements BN0 .. BN(i-1); bit 0 divides by two.
// Each rising CLK edge counts down by one (modulo 128) unless a bit is being programmed.
`timescale 1ns/10ps
module fs_count7 (CLK, PRE_N0, PRE_N1, PRE_N2, PRE_N3, PRE_N4, PRE_N5, PRE_N6, CLR0, CLR1, CLR2, CLR3, CLR4, CLR5, CLR6, B0, B1, B2, B3, B4, B5, B6, BN0, BN1, BN2, BN3, BN4, BN5, BN6);
  input CLK, PRE_N0, PRE_N1, PRE_N2, PRE_N3, PRE_N4, PRE_N5, PRE_N6, CLR0, CLR1, CLR2, CLR3, CLR4, CLR5, CLR6;
  output B0, B1, B2, B3, B4, B5, B6, BN0, BN1, BN2, BN3, BN4, BN5, BN6;
  fs_bit0 b0 (.CLK(CLK), .PRE_N(PRE_N0), .CLR(CLR0), .B(B0), .BN(BN0));
  fs_bit1 b1 (.CLK(CLK), .A0(BN0), .PRE_N(PRE_N1), .CLR(CLR1), .B(B1), .BN(BN1));
  fs_bit2 b2 (.CLK(CLK), .A0(BN0), .A1(BN1), .PRE_N(PRE_N2), .CLR(CLR2), .B(B2), .BN(BN2));
  fs_bit3 b3 (.CLK(CLK), .A0(BN0), .A1(BN1), .A2(BN2), .PRE_N(PRE_N3), .CLR(CLR3), .B(B3), .BN(BN3));
  fs_bit4 b4 (.CLK(CLK), .A0(BN0), .A1(BN1), .A2(BN2), .A3(BN3), .PRE_N(PRE_N4), .CLR(CLR4), .B(B4), .BN(BN4));
  fs_bit5 b5 (.CLK(CLK), .A0(BN0), .A1(BN1), .A2(BN2), .A3(BN3), .A4(BN4), .PRE_N(PRE_N5), .CLR(CLR5), .B(B5), .BN(BN5));
  fs_bit6 b6 (.CLK(CLK), .A0(BN0), .A1(BN1), .A2(BN2), .A3(BN3), .A4(BN4), .A5(BN5), .PRE_N(PRE_N6), .CLR(CLR6), .B(B6), .BN(BN6));
endmodule
