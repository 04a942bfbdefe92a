// written by zipfa.verilog from cells/library.toml
`timescale 1ns/10ps
`celldefine
module zipfa_fa_zipper_1 (A, B, CI, CLK, CLK_N, S_N, CO_N);
  input A;
  input B;
  input CI;
  input CLK;
  input CLK_N;
  output S_N;
  output CO_N;

  assign S_N = CLK & !(A ^ B ^ CI);
  assign CO_N = !(CLK & ((A & B) | (A & CI) | (B & CI)));
endmodule
`endcelldefine
