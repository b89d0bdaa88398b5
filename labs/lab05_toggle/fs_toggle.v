// fs_toggle: TSPC toggle of the pulse counter (thesis 3.5.2, figures 3.11, 3.14, 3.16; 2.2.2; 6.1).
// SP evaluates while CLK is low (spon = !bi), PN precharges pno while CLK is low and discharges it while
// CLK is high if spon and CI are high; SN pulls bi high when pno is low and low when CLK, CI and pno are
// high. With CI low bi is kept (the dual-inverter locking loop makes it static); with CI high bi toggles
// on every rising CLK edge. PRE_N low presets bi to 1, CLR high clears it to 0 (never both; the
// programming must end while CLK is low or CI is low). B = bi, BN = !bi (the down-counter's output).
// Delays come from the Liberty views through SDF, as in the kit's own models.
`timescale 1ns/10ps
`celldefine
module fs_toggle (CLK, CI, PRE_N, CLR, B, BN);
  input CLK, CI, PRE_N, CLR;
  output B, BN;
  reg bi, spon, pno;

  always @(CLK or CI or PRE_N or CLR) begin
    if (!CLK)
      pno = 1'b1;
    else if (CI && spon)
      pno = 1'b0;
    if (pno === 1'b0)
      bi = 1'b1;
    else if (CLK && CI)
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
    (posedge CLK => (B : CI)) = (0.0, 0.0);
    (posedge CLK => (BN : CI)) = (0.0, 0.0);
    (CI => B) = (0.0, 0.0);
    (CI => BN) = (0.0, 0.0);
    (PRE_N => B) = (0.0, 0.0);
    (PRE_N => BN) = (0.0, 0.0);
    (CLR => B) = (0.0, 0.0);
    (CLR => BN) = (0.0, 0.0);
    $setuphold(posedge CLK, CI, 0.0, 0.0);
  endspecify
endmodule
`endcelldefine
