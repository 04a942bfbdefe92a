// written by zipfa.verilog from cells/library.toml
`timescale 1ns/10ps
`celldefine
module zipfa_fa_multi_1 (A, B, CI, CLK, S_N, CO);
  input A;
  input B;
  input CI;
  input CLK;
  output S_N;
  output CO;

  assign S_N = !(CLK & (A ^ B ^ CI));
  assign CO = !CLK | ((A & B) | (A & CI) | (B & CI));
endmodule
`endcelldefine
