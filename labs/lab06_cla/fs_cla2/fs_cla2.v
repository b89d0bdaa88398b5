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
