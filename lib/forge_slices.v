// forge_slices: every cell's Verilog model, merged by forge/libviews.py; each file whole, with its own
// `timescale and `celldefine ... `endcelldefine.

// ---- labs/lab01_clock_buffers/fs_clkbuf_pair.v
// fs_clkbuf_pair: clock buffer pair of the pulse counter (thesis 2.2.4, 3.3).
// CLKB is CLK gated by B7 (NAND2 + odd inverter chain), CLKSTA is CLK buffered.
// Delays come from the Liberty views through SDF, as in the kit's own models.
`timescale 1ns/10ps
`celldefine
module fs_clkbuf_pair (B7, CLK, CLKB, CLKSTA);
  input B7, CLK;
  output CLKB, CLKSTA;

  and (CLKB, CLK, B7);
  buf (CLKSTA, CLK);

  specify
    (CLK => CLKB) = (0.0, 0.0);
    (B7 => CLKB) = (0.0, 0.0);
    (CLK => CLKSTA) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab02_c2mos/fs_c2mos_n/fs_c2mos_n.v
// fs_c2mos_n: N-C2MOS stage SN (thesis 3.4.1) with an output inverter, Y = !dn.
// CLK high: evaluate, Y = D. CLK low: D low precharges dn (Y = 0); D high holds Y (dynamic node).
// Delays come from the Liberty views through SDF, as in the kit's own models.
`timescale 1ns/10ps
`celldefine
module fs_c2mos_n (CLK, D, Y);
  input CLK, D;
  output Y;
  reg Y;

  always @(CLK or D)
    if (CLK)
      Y = D;
    else if (!D)
      Y = 1'b0;

  specify
    (CLK => Y) = (0.0, 0.0);
    (D => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab02_c2mos/fs_c2mos_p/fs_c2mos_p.v
// fs_c2mos_p: P-C2MOS stage SP (thesis 3.4.1) with an output inverter, Y = !dn.
// CLK low: evaluate, Y = D. CLK high: D high discharges dn (Y = 1); D low holds Y (dynamic node).
// Delays come from the Liberty views through SDF, as in the kit's own models.
`timescale 1ns/10ps
`celldefine
module fs_c2mos_p (CLK, D, Y);
  input CLK, D;
  output Y;
  reg Y;

  always @(CLK or D)
    if (!CLK)
      Y = D;
    else if (D)
      Y = 1'b1;

  specify
    (CLK => Y) = (0.0, 0.0);
    (D => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab03_blocks/fs_nblock/fs_nblock.v
// fs_nblock: N-block (thesis 3.4.3), PN then SN: a latch transparent while CLK is high, Y = D.
// CLK low: pn precharged, Y held (opaque). CLK high: D high discharges pn and Y rises; pn stays
// discharged until CLK falls, so a D that falls while CLK is high leaves Y high (locked) until the
// next high phase. Delays come from the Liberty views through SDF, as in the kit's own models.
`timescale 1ns/10ps
`celldefine
module fs_nblock (CLK, D, Y);
  input CLK, D;
  output Y;
  reg pn, Y;

  always @(CLK or D) begin
    if (!CLK)
      pn = 1'b1;
    else if (D)
      pn = 1'b0;
    if (CLK)
      Y = !pn;
  end

  specify
    (posedge CLK => (Y : D)) = (0.0, 0.0);
    (D => Y) = (0.0, 0.0);
    $setuphold(negedge CLK, posedge D, 0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab03_blocks/fs_pblock/fs_pblock.v
// fs_pblock: P-block (thesis 3.4.3), PP then SP: a latch transparent while CLK is low, Y = D.
// CLK high: pp pre-discharged, Y held (opaque). CLK low: D low charges pp and Y falls; pp stays
// charged until CLK rises, so a D that rises while CLK is low leaves Y low (locked) until the next
// low phase. Delays come from the Liberty views through SDF, as in the kit's own models.
`timescale 1ns/10ps
`celldefine
module fs_pblock (CLK, D, Y);
  input CLK, D;
  output Y;
  reg pp, Y;

  always @(CLK or D) begin
    if (CLK)
      pp = 1'b0;
    else if (!D)
      pp = 1'b1;
    if (!CLK)
      Y = !pp;
  end

  specify
    (negedge CLK => (Y : D)) = (0.0, 0.0);
    (D => Y) = (0.0, 0.0);
    $setuphold(posedge CLK, negedge D, 0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab03_blocks/fs_pre_n/fs_pre_n.v
// fs_pre_n: N-precharge stage PN (thesis 3.4.2) with an output inverter, Y = !dn.
// CLK low: precharge, Y = 0. CLK high: D high discharges dn (Y = 1), else Y is held.
// Delays come from the Liberty views through SDF, as in the kit's own models.
`timescale 1ns/10ps
`celldefine
module fs_pre_n (CLK, D, Y);
  input CLK, D;
  output Y;
  reg Y;

  always @(CLK or D)
    if (!CLK)
      Y = 1'b0;
    else if (D)
      Y = 1'b1;

  specify
    (CLK => Y) = (0.0, 0.0);
    (D => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab03_blocks/fs_pre_p/fs_pre_p.v
// fs_pre_p: P-precharge stage PP (thesis 3.4.2) with an output inverter, Y = !dn.
// CLK high: pre-discharge, Y = 1. CLK low: D low charges dn (Y = 0), else Y is held.
// Delays come from the Liberty views through SDF, as in the kit's own models.
`timescale 1ns/10ps
`celldefine
module fs_pre_p (CLK, D, Y);
  input CLK, D;
  output Y;
  reg Y;

  always @(CLK or D)
    if (CLK)
      Y = 1'b1;
    else if (!D)
      Y = 1'b0;

  specify
    (CLK => Y) = (0.0, 0.0);
    (D => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab04_tspc_ff/fs_tspc_nff/fs_tspc_nff.v
// fs_tspc_nff: N-flip-flop (thesis 3.5.3, figure 3.17): PN, SN and the full latch FL(P); QN = !D,
// taken when CLK falls. CLK high: PN evaluates D (a D high discharges pno, which stays low until CLK
// falls), SN passes sno = !pno, FL holds QN. CLK low: PN precharges pno, SN holds sno, FL passes
// QN = !sno. So a D that rises while CLK is high reaches QN when CLK falls (half a period), a D change
// while CLK is low waits for the next high phase (a whole period), and a D that falls while CLK is
// high has already discharged pno (the high is taken; the low follows a period later).
// QN is unknown until the first falling CLK edge (dynamic nodes, no reset). Delays come from the
// Liberty views through SDF, as in the kit's own models; a timing violation makes the state unknown.
`timescale 1ns/10ps
`celldefine
module fs_tspc_nff (CLK, D, QN);
  input CLK, D;
  output QN;
  reg notifier;
  wire delayed_CLK, delayed_D;
  reg pno, sno, qn;

  // Function
  always @(delayed_CLK or delayed_D) begin
    if (!delayed_CLK)
      pno = 1'b1;                 // PN precharges
    else if (delayed_D)
      pno = 1'b0;                 // PN evaluates; discharged, it stays low until CLK falls
    if (delayed_CLK)
      sno = !pno;                 // SN evaluates while CLK is high, holds while it is low
    if (!delayed_CLK)
      qn = !sno;                  // FL(P) passes while CLK is low (pno high), holds while it is high
  end
  always @(notifier) begin
    pno = 1'bx;
    sno = 1'bx;
    qn = 1'bx;
  end
  buf (QN, qn);

  // Timing
  specify
    (negedge CLK => (QN : D)) = (0.0, 0.0);
    $setuphold (negedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
    $setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
    $width (posedge CLK, 0.0, 0, notifier);
    $width (negedge CLK, 0.0, 0, notifier);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab04_tspc_ff/fs_tspc_pff/fs_tspc_pff.v
// fs_tspc_pff: P-flip-flop (thesis 3.5.3, figure 3.18): PP, SP and the full latch FL(N); QN = !D,
// taken when CLK rises. CLK low: PP evaluates D (a D low charges ppo, which stays high until CLK
// rises), SP passes spo = !ppo, FL holds QN. CLK high: PP pre-discharges ppo, SP holds spo, FL passes
// QN = !spo. So a D that falls while CLK is low reaches QN when CLK rises (half a period), a D change
// while CLK is high waits for the next low phase (a whole period), and a D that rises while CLK is
// low has already charged ppo (the low is taken; the high follows a period later).
// QN is unknown until the first rising CLK edge (dynamic nodes, no reset). Delays come from the
// Liberty views through SDF, as in the kit's own models; a timing violation makes the state unknown.
`timescale 1ns/10ps
`celldefine
module fs_tspc_pff (CLK, D, QN);
  input CLK, D;
  output QN;
  reg notifier;
  wire delayed_CLK, delayed_D;
  reg ppo, spo, qn;

  // Function
  always @(delayed_CLK or delayed_D) begin
    if (delayed_CLK)
      ppo = 1'b0;                 // PP pre-discharges
    else if (!delayed_D)
      ppo = 1'b1;                 // PP evaluates; charged, it stays high until CLK rises
    if (!delayed_CLK)
      spo = !ppo;                 // SP evaluates while CLK is low, holds while it is high
    if (delayed_CLK)
      qn = !spo;                  // FL(N) passes while CLK is high (ppo low), holds while it is low
  end
  always @(notifier) begin
    ppo = 1'bx;
    spo = 1'bx;
    qn = 1'bx;
  end
  buf (QN, qn);

  // Timing
  specify
    (posedge CLK => (QN : D)) = (0.0, 0.0);
    $setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
    $setuphold (negedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
    $width (posedge CLK, 0.0, 0, notifier);
    $width (negedge CLK, 0.0, 0, notifier);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab05_toggle/fs_toggle.v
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

// ---- labs/lab06_cla/fs_cla1/fs_cla1.v
// fs_cla1: carry-lookahead stage (thesis 3.5.1, figure 3.10): NAND precharge PP then SP, CO = A0.
// CLK high: nd pre-discharged, CO held. CLK low: an input low charges nd and CO falls; all inputs high
// leave nd low and CO rises; once charged, nd stays high until CLK rises, so an input rising while CLK
// is low leaves CO low (locked). Written by make_cells.py. Delays come from the Liberty views through SDF.
`timescale 1ns/10ps
`celldefine
module fs_cla1 (CLK, A0, CO);
  input CLK, A0;
  output CO;
  reg nd, CO;

  always @(CLK or A0) begin
    if (CLK)
      nd = 1'b0;
    else if (!(A0))
      nd = 1'b1;
    if (!CLK)
      CO = !nd;
  end

  specify
    (negedge CLK => (CO : A0)) = (0.0, 0.0);
    (A0 => CO) = (0.0, 0.0);
    $setuphold(posedge CLK, negedge A0, 0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab06_cla/fs_cla2/fs_cla2.v
// fs_cla2: carry-lookahead stage (thesis 3.5.1, figure 3.10): NAND precharge PP then SP, CO = A0 & A1.
// CLK high: nd pre-discharged, CO held. CLK low: an input low charges nd and CO falls; all inputs high
// leave nd low and CO rises; once charged, nd stays high until CLK rises, so an input rising while CLK
// is low leaves CO low (locked). Written by make_cells.py. Delays come from the Liberty views through SDF.
`timescale 1ns/10ps
`celldefine
module fs_cla2 (CLK, A0, A1, CO);
  input CLK, A0, A1;
  output CO;
  reg nd, CO;

  always @(CLK or A0 or A1) begin
    if (CLK)
      nd = 1'b0;
    else if (!(A0 & A1))
      nd = 1'b1;
    if (!CLK)
      CO = !nd;
  end

  specify
    (negedge CLK => (CO : A0)) = (0.0, 0.0);
    (A0 => CO) = (0.0, 0.0);
    (A1 => CO) = (0.0, 0.0);
    $setuphold(posedge CLK, negedge A0, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A1, 0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab06_cla/fs_cla3/fs_cla3.v
// fs_cla3: carry-lookahead stage (thesis 3.5.1, figure 3.10): NAND precharge PP then SP, CO = A0 & A1 & A2.
// CLK high: nd pre-discharged, CO held. CLK low: an input low charges nd and CO falls; all inputs high
// leave nd low and CO rises; once charged, nd stays high until CLK rises, so an input rising while CLK
// is low leaves CO low (locked). Written by make_cells.py. Delays come from the Liberty views through SDF.
`timescale 1ns/10ps
`celldefine
module fs_cla3 (CLK, A0, A1, A2, CO);
  input CLK, A0, A1, A2;
  output CO;
  reg nd, CO;

  always @(CLK or A0 or A1 or A2) begin
    if (CLK)
      nd = 1'b0;
    else if (!(A0 & A1 & A2))
      nd = 1'b1;
    if (!CLK)
      CO = !nd;
  end

  specify
    (negedge CLK => (CO : A0)) = (0.0, 0.0);
    (A0 => CO) = (0.0, 0.0);
    (A1 => CO) = (0.0, 0.0);
    (A2 => CO) = (0.0, 0.0);
    $setuphold(posedge CLK, negedge A0, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A1, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A2, 0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab06_cla/fs_cla4/fs_cla4.v
// fs_cla4: carry-lookahead stage (thesis 3.5.1, figure 3.10): NAND precharge PP then SP, CO = A0 & A1 & A2 & A3.
// CLK high: nd pre-discharged, CO held. CLK low: an input low charges nd and CO falls; all inputs high
// leave nd low and CO rises; once charged, nd stays high until CLK rises, so an input rising while CLK
// is low leaves CO low (locked). Written by make_cells.py. Delays come from the Liberty views through SDF.
`timescale 1ns/10ps
`celldefine
module fs_cla4 (CLK, A0, A1, A2, A3, CO);
  input CLK, A0, A1, A2, A3;
  output CO;
  reg nd, CO;

  always @(CLK or A0 or A1 or A2 or A3) begin
    if (CLK)
      nd = 1'b0;
    else if (!(A0 & A1 & A2 & A3))
      nd = 1'b1;
    if (!CLK)
      CO = !nd;
  end

  specify
    (negedge CLK => (CO : A0)) = (0.0, 0.0);
    (A0 => CO) = (0.0, 0.0);
    (A1 => CO) = (0.0, 0.0);
    (A2 => CO) = (0.0, 0.0);
    (A3 => CO) = (0.0, 0.0);
    $setuphold(posedge CLK, negedge A0, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A1, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A2, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A3, 0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab06_cla/fs_cla5/fs_cla5.v
// fs_cla5: carry-lookahead stage (thesis 3.5.1, figure 3.10): NAND precharge PP then SP, CO = A0 & A1 & A2 & A3 & A4.
// CLK high: nd pre-discharged, CO held. CLK low: an input low charges nd and CO falls; all inputs high
// leave nd low and CO rises; once charged, nd stays high until CLK rises, so an input rising while CLK
// is low leaves CO low (locked). Written by make_cells.py. Delays come from the Liberty views through SDF.
`timescale 1ns/10ps
`celldefine
module fs_cla5 (CLK, A0, A1, A2, A3, A4, CO);
  input CLK, A0, A1, A2, A3, A4;
  output CO;
  reg nd, CO;

  always @(CLK or A0 or A1 or A2 or A3 or A4) begin
    if (CLK)
      nd = 1'b0;
    else if (!(A0 & A1 & A2 & A3 & A4))
      nd = 1'b1;
    if (!CLK)
      CO = !nd;
  end

  specify
    (negedge CLK => (CO : A0)) = (0.0, 0.0);
    (A0 => CO) = (0.0, 0.0);
    (A1 => CO) = (0.0, 0.0);
    (A2 => CO) = (0.0, 0.0);
    (A3 => CO) = (0.0, 0.0);
    (A4 => CO) = (0.0, 0.0);
    $setuphold(posedge CLK, negedge A0, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A1, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A2, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A3, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A4, 0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab06_cla/fs_cla6/fs_cla6.v
// fs_cla6: carry-lookahead stage (thesis 3.5.1, figure 3.10): NAND precharge PP then SP, CO = A0 & A1 & A2 & A3 & A4 & A5.
// CLK high: nd pre-discharged, CO held. CLK low: an input low charges nd and CO falls; all inputs high
// leave nd low and CO rises; once charged, nd stays high until CLK rises, so an input rising while CLK
// is low leaves CO low (locked). Written by make_cells.py. Delays come from the Liberty views through SDF.
`timescale 1ns/10ps
`celldefine
module fs_cla6 (CLK, A0, A1, A2, A3, A4, A5, CO);
  input CLK, A0, A1, A2, A3, A4, A5;
  output CO;
  reg nd, CO;

  always @(CLK or A0 or A1 or A2 or A3 or A4 or A5) begin
    if (CLK)
      nd = 1'b0;
    else if (!(A0 & A1 & A2 & A3 & A4 & A5))
      nd = 1'b1;
    if (!CLK)
      CO = !nd;
  end

  specify
    (negedge CLK => (CO : A0)) = (0.0, 0.0);
    (A0 => CO) = (0.0, 0.0);
    (A1 => CO) = (0.0, 0.0);
    (A2 => CO) = (0.0, 0.0);
    (A3 => CO) = (0.0, 0.0);
    (A4 => CO) = (0.0, 0.0);
    (A5 => CO) = (0.0, 0.0);
    $setuphold(posedge CLK, negedge A0, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A1, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A2, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A3, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A4, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A5, 0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab07_bit_slice/fs_bit0/fs_bit0.v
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

// ---- labs/lab07_bit_slice/fs_bit1/fs_bit1.v
// fs_bit1: bit 1 of the pulse counter's down-counter (thesis 3.5.4, appendix figure 7.1), written by make_cells.py.
// The carry-lookahead stage evaluates while CLK is low: ci = A0, kept while CLK is high; an input
// rising while CLK is low leaves ci low (nd stays charged). The toggle (lab 5) flips B at the rising CLK edge while ci is
// high and keeps it while ci is low; PRE_N low presets B, CLR high clears it (never both; programming ends
// while CLK is low). BN = !B, the down-counter's output to the higher bits. Delays come from the Liberty
// views through SDF, as in the kit's own models.
`timescale 1ns/10ps
`celldefine
module fs_bit1 (CLK, A0, PRE_N, CLR, B, BN);
  input CLK, A0, PRE_N, CLR;
  output B, BN;
  reg bi, spon, pno, nd, ci;

  always @(CLK or A0 or PRE_N or CLR) begin
    if (CLK)                     // carry-lookahead stage: pre-discharge, CO held
      nd = 1'b0;
    else if (!(A0))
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
    $setuphold(posedge CLK, negedge A0, 0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab07_bit_slice/fs_bit2/fs_bit2.v
// fs_bit2: bit 2 of the pulse counter's down-counter (thesis 3.5.4, appendix figure 7.1), written by make_cells.py.
// The carry-lookahead stage evaluates while CLK is low: ci = A0 & A1, kept while CLK is high; an input
// rising while CLK is low leaves ci low (nd stays charged). The toggle (lab 5) flips B at the rising CLK edge while ci is
// high and keeps it while ci is low; PRE_N low presets B, CLR high clears it (never both; programming ends
// while CLK is low). BN = !B, the down-counter's output to the higher bits. Delays come from the Liberty
// views through SDF, as in the kit's own models.
`timescale 1ns/10ps
`celldefine
module fs_bit2 (CLK, A0, A1, PRE_N, CLR, B, BN);
  input CLK, A0, A1, PRE_N, CLR;
  output B, BN;
  reg bi, spon, pno, nd, ci;

  always @(CLK or A0 or A1 or PRE_N or CLR) begin
    if (CLK)                     // carry-lookahead stage: pre-discharge, CO held
      nd = 1'b0;
    else if (!(A0 & A1))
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
    $setuphold(posedge CLK, negedge A0, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A1, 0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab07_bit_slice/fs_bit3/fs_bit3.v
// fs_bit3: bit 3 of the pulse counter's down-counter (thesis 3.5.4, appendix figure 7.1), written by make_cells.py.
// The carry-lookahead stage evaluates while CLK is low: ci = A0 & A1 & A2, kept while CLK is high; an input
// rising while CLK is low leaves ci low (nd stays charged). The toggle (lab 5) flips B at the rising CLK edge while ci is
// high and keeps it while ci is low; PRE_N low presets B, CLR high clears it (never both; programming ends
// while CLK is low). BN = !B, the down-counter's output to the higher bits. Delays come from the Liberty
// views through SDF, as in the kit's own models.
`timescale 1ns/10ps
`celldefine
module fs_bit3 (CLK, A0, A1, A2, PRE_N, CLR, B, BN);
  input CLK, A0, A1, A2, PRE_N, CLR;
  output B, BN;
  reg bi, spon, pno, nd, ci;

  always @(CLK or A0 or A1 or A2 or PRE_N or CLR) begin
    if (CLK)                     // carry-lookahead stage: pre-discharge, CO held
      nd = 1'b0;
    else if (!(A0 & A1 & A2))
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
    $setuphold(posedge CLK, negedge A0, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A1, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A2, 0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab07_bit_slice/fs_bit4/fs_bit4.v
// fs_bit4: bit 4 of the pulse counter's down-counter (thesis 3.5.4, appendix figure 7.1), written by make_cells.py.
// The carry-lookahead stage evaluates while CLK is low: ci = A0 & A1 & A2 & A3, kept while CLK is high; an input
// rising while CLK is low leaves ci low (nd stays charged). The toggle (lab 5) flips B at the rising CLK edge while ci is
// high and keeps it while ci is low; PRE_N low presets B, CLR high clears it (never both; programming ends
// while CLK is low). BN = !B, the down-counter's output to the higher bits. Delays come from the Liberty
// views through SDF, as in the kit's own models.
`timescale 1ns/10ps
`celldefine
module fs_bit4 (CLK, A0, A1, A2, A3, PRE_N, CLR, B, BN);
  input CLK, A0, A1, A2, A3, PRE_N, CLR;
  output B, BN;
  reg bi, spon, pno, nd, ci;

  always @(CLK or A0 or A1 or A2 or A3 or PRE_N or CLR) begin
    if (CLK)                     // carry-lookahead stage: pre-discharge, CO held
      nd = 1'b0;
    else if (!(A0 & A1 & A2 & A3))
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
    $setuphold(posedge CLK, negedge A0, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A1, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A2, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A3, 0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab07_bit_slice/fs_bit5/fs_bit5.v
// fs_bit5: bit 5 of the pulse counter's down-counter (thesis 3.5.4, appendix figure 7.1), written by make_cells.py.
// The carry-lookahead stage evaluates while CLK is low: ci = A0 & A1 & A2 & A3 & A4, kept while CLK is high; an input
// rising while CLK is low leaves ci low (nd stays charged). The toggle (lab 5) flips B at the rising CLK edge while ci is
// high and keeps it while ci is low; PRE_N low presets B, CLR high clears it (never both; programming ends
// while CLK is low). BN = !B, the down-counter's output to the higher bits. Delays come from the Liberty
// views through SDF, as in the kit's own models.
`timescale 1ns/10ps
`celldefine
module fs_bit5 (CLK, A0, A1, A2, A3, A4, PRE_N, CLR, B, BN);
  input CLK, A0, A1, A2, A3, A4, PRE_N, CLR;
  output B, BN;
  reg bi, spon, pno, nd, ci;

  always @(CLK or A0 or A1 or A2 or A3 or A4 or PRE_N or CLR) begin
    if (CLK)                     // carry-lookahead stage: pre-discharge, CO held
      nd = 1'b0;
    else if (!(A0 & A1 & A2 & A3 & A4))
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
    $setuphold(posedge CLK, negedge A0, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A1, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A2, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A3, 0.0, 0.0);
    $setuphold(posedge CLK, negedge A4, 0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab07_bit_slice/fs_bit6/fs_bit6.v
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

// ---- labs/lab08_down_shifter/fs_ls_down2.v
// fs_ls_down2: two-bit 3.3-to-1.2 V input level shifter; Y0 = A0, Y1 = A1 (A in the 3.3 V domain).
// Delays come from the Liberty views through SDF, as in the kit's own models.
`timescale 1ns/10ps
`celldefine
module fs_ls_down2 (A0, A1, Y0, Y1);
  input A0, A1;
  output Y0, Y1;

  buf (Y0, A0);
  buf (Y1, A1);

  specify
    (A0 => Y0) = (0.0, 0.0);
    (A1 => Y1) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab09_up_shifter/fs_ls_up.v
// fs_ls_up: 1.2-to-3.3 V up shifter; Y = A (A in the 1.2 V domain, Y in the 3.3 V domain).
// Delays come from the Liberty views through SDF, as in the kit's own models.
`timescale 1ns/10ps
`celldefine
module fs_ls_up (A, Y);
  input A;
  output Y;

  buf (Y, A);

  specify
    (A => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab10_isolation/fs_iso_clamp0/fs_iso_clamp0.v
// fs_iso_clamp0: clamp-low isolation cell. Q = D while ISO is low; Q = 0 while ISO is high.
// Delays come from the Liberty views through SDF, as in the kit's own models.
`timescale 1ns/10ps
`celldefine
module fs_iso_clamp0 (D, ISO, Q);
  input D, ISO;
  output Q;

  wire iso_n;
  not (iso_n, ISO);
  and (Q, D, iso_n);

  specify
    (D => Q) = (0.0, 0.0);
    (ISO => Q) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

// ---- labs/lab10_isolation/fs_ls_down_en/fs_ls_down_en.v
// fs_ls_down_en: 3.3-to-1.2 V shifter with clamp-low enable. Y = A while ISO is low; Y = 0 while
// ISO is high. A is in the 3.3 V domain. Delays come from the Liberty views through SDF.
`timescale 1ns/10ps
`celldefine
module fs_ls_down_en (A, ISO, Y);
  input A, ISO;
  output Y;

  wire iso_n;
  not (iso_n, ISO);
  and (Y, A, iso_n);

  specify
    (A => Y) = (0.0, 0.0);
    (ISO => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
