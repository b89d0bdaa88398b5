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
