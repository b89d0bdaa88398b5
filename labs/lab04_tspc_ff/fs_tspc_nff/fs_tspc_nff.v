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
