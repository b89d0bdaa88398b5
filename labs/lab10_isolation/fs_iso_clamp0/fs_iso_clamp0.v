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
