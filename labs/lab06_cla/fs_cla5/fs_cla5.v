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
