// fs_bit0: bit 0 of the pulse counter's down-counter (thesis 3.5.4, appendix figure 7.1), written by make_cells.py.
// The carry in is tied high: B toggles at every rising CLK edge (a divide-by-two).
// The toggle (lab 5) flips B at the rising CLK edge while ci is
// high and keeps it while ci is low; PRE_N low presets B, CLR high clears it (never both; programming ends
// while CLK is low). BN = !B, the down-counter's output to the higher bits. Delays come from the Liberty
// views through SDF, as in the kit's own models.
`timescale 1ns/10ps
`celldefine
module fs_bit0 (CLK, PRE_N, CLR, B, BN);
  input CLK, PRE_N, CLR;
  output B, BN;
  reg bi, spon, pno;
  wire ci = 1'b1;

  always @(CLK or PRE_N or CLR) begin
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
    (CLK => B) = (0.0, 0.0);
    (CLK => BN) = (0.0, 0.0);
    (PRE_N => B) = (0.0, 0.0);
    (PRE_N => BN) = (0.0, 0.0);
    (CLR => B) = (0.0, 0.0);
    (CLR => BN) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
