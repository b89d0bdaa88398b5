// fs_bit6: bit 6 of the pulse counter's down-counter (thesis 3.5.4, appendix figure 7.1), written by make_cells.py.
// The carry-lookahead stage evaluates while CLK is low: ci = A0 & A1 & A2 & A3 & A4 & A5, kept while CLK is high; an input
// rising while CLK is low leaves ci low (nd stays charged). The toggle (lab 5) flips B at the rising CLK edge while ci is
// high and keeps it while ci is low; PRE_N low presets B, CLR high clears it (never both; programming ends
// while CLK is low). BN = !B, the down-counter's output to the higher bits. Delays come from the Liberty
// views through SDF, as in the kit's own models.
`timescale 1ns/10ps
`celldefine
module fs_bit6 (CLK, A0, A1, A2, A3, A4, A5, PRE_N, CLR, B, BN);
  input CLK, A0, A1, A2, A3, A4, A5, PRE_N, CLR;
  output B, BN;
  reg bi, spon, pno, nd, ci;

  always @(CLK or A0 or A1 or A2 or A3 or A4 or A5 or PRE_N or CLR) begin
    if (CLK)                     // carry-lookahead stage: pre-discharge, CO held
      nd = 1'b0;
    else if (!(A0 & A1 & A2 & A3 & A4 & A5))
      nd = 1'b1;                  // one input low charges nd: it stays charged until CLK rises
    if (!CLK)
      ci = !nd;
    if (!CLK)                     // toggle: PN precharges, SN holds
      pno = 1'b1;
    else if (ci && spon)
      pno = 1'b0;
    if (pno === 1'b0)
      bi = 1'b1;
    else if (CLK && ci)
      bi = 1'b0;
    if (!PRE_N)
      bi = 1'b1;
    if (CLR)
      bi = 1'b0;
    if (bi)
      spon = 1'b0;
    else if (!CLK)
      spon = 1'b1;
  end

  assign B = bi;
  assign BN = !bi;

  specify
    (posedge CLK => (B : A0)) = (0.0, 0.0);
    (posedge CLK => (BN : A0)) = (0.0, 0.0);
    (PRE_N => B) = (0.0, 0.0);
    (PRE_N => BN) = (0.0, 0.0);
    (CLR => B) = (0.0, 0.0);
    (CLR => BN) = (0.0, 0.0);
    $setuphold(negedge CLK, posedge A0, 0.0, 0.0);
    $setuphold(negedge CLK, posedge A1, 0.0, 0.0);
    $setuphold(negedge CLK, posedge A2, 0.0, 0.0);
    $setuphold(negedge CLK, posedge A3, 0.0, 0.0);
    $setuphold(negedge CLK, posedge A4, 0.0, 0.0);
    $setuphold(negedge CLK, posedge A5, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A0, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A1, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A2, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A3, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A4, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A5, 0.0, 0.0);
  endspecify
endmodule
`endcelldefine
