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
