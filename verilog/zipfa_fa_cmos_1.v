// written by zipfa.verilog from cells/library.toml
`timescale 1ns/10ps
`celldefine
module zipfa_fa_cmos_1 (A, B, CI, S, CO);
  input A;
  input B;
  input CI;
  output S;
  output CO;

  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);
endmodule
`endcelldefine
