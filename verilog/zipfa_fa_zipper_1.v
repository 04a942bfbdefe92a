// written by zipfa.verilog from cells/library.toml and lib/zipfa_typ_1p20V_25C.lib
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

  specify
    if (B == 1'b0 && CI == 1'b1 && CLK == 1'b1 && CLK_N == 1'b0) (A => S_N) = 0.567;
    if (B == 1'b1 && CI == 1'b0 && CLK == 1'b1 && CLK_N == 1'b0) (A => S_N) = 0.495;
    if (B == 1'b0 && CI == 1'b0 && CLK == 1'b1 && CLK_N == 1'b0) (A => S_N) = 0.710;
    if (B == 1'b1 && CI == 1'b1 && CLK == 1'b1 && CLK_N == 1'b0) (A => S_N) = 0.439;
    ifnone (A => S_N) = 0.710;
    if (A == 1'b0 && CI == 1'b1 && CLK == 1'b1 && CLK_N == 1'b0) (B => S_N) = 0.570;
    if (A == 1'b1 && CI == 1'b0 && CLK == 1'b1 && CLK_N == 1'b0) (B => S_N) = 0.497;
    if (A == 1'b0 && CI == 1'b0 && CLK == 1'b1 && CLK_N == 1'b0) (B => S_N) = 0.724;
    if (A == 1'b1 && CI == 1'b1 && CLK == 1'b1 && CLK_N == 1'b0) (B => S_N) = 0.448;
    ifnone (B => S_N) = 0.724;
    if (A == 1'b0 && B == 1'b1 && CLK == 1'b1 && CLK_N == 1'b0) (CI => S_N) = 0.559;
    if (A == 1'b1 && B == 1'b0 && CLK == 1'b1 && CLK_N == 1'b0) (CI => S_N) = 0.556;
    if (A == 1'b0 && B == 1'b0 && CLK == 1'b1 && CLK_N == 1'b0) (CI => S_N) = 0.689;
    if (A == 1'b1 && B == 1'b1 && CLK == 1'b1 && CLK_N == 1'b0) (CI => S_N) = 0.447;
    ifnone (CI => S_N) = 0.689;
    if (A == 1'b0 && B == 1'b0 && CI == 1'b0) (CLK => S_N) = (0.763, 0.239);
    if (A == 1'b0 && B == 1'b1 && CI == 1'b1) (CLK => S_N) = (0.597, 0.218);
    if (A == 1'b1 && B == 1'b0 && CI == 1'b1) (CLK => S_N) = (0.594, 0.218);
    if (A == 1'b1 && B == 1'b1 && CI == 1'b0) (CLK => S_N) = (0.527, 0.227);
    ifnone (CLK => S_N) = (0.763, 0.239);
    if (A == 1'b0 && B == 1'b0 && CI == 1'b0) (CLK_N => S_N) = 0.239;
    if (A == 1'b0 && B == 1'b1 && CI == 1'b1) (CLK_N => S_N) = 0.218;
    if (A == 1'b1 && B == 1'b0 && CI == 1'b1) (CLK_N => S_N) = 0.218;
    if (A == 1'b1 && B == 1'b1 && CI == 1'b0) (CLK_N => S_N) = 0.227;
    ifnone (CLK_N => S_N) = 0.239;
    if (B == 1'b0 && CI == 1'b1 && CLK == 1'b1 && CLK_N == 1'b0) (A => CO_N) = 0.281;
    if (B == 1'b1 && CI == 1'b0 && CLK == 1'b1 && CLK_N == 1'b0) (A => CO_N) = 0.156;
    ifnone (A => CO_N) = 0.281;
    if (A == 1'b0 && CI == 1'b1 && CLK == 1'b1 && CLK_N == 1'b0) (B => CO_N) = 0.281;
    if (A == 1'b1 && CI == 1'b0 && CLK == 1'b1 && CLK_N == 1'b0) (B => CO_N) = 0.156;
    ifnone (B => CO_N) = 0.281;
    if (A == 1'b0 && B == 1'b1 && CLK == 1'b1 && CLK_N == 1'b0) (CI => CO_N) = 0.278;
    if (A == 1'b1 && B == 1'b0 && CLK == 1'b1 && CLK_N == 1'b0) (CI => CO_N) = 0.279;
    ifnone (CI => CO_N) = 0.279;
    if (A == 1'b0 && B == 1'b1 && CI == 1'b1) (CLK => CO_N) = (0.286, 0.300);
    if (A == 1'b1 && B == 1'b0 && CI == 1'b1) (CLK => CO_N) = (0.286, 0.301);
    if (A == 1'b1 && B == 1'b1 && CI == 1'b0) (CLK => CO_N) = (0.292, 0.178);
    if (A == 1'b1 && B == 1'b1 && CI == 1'b1) (CLK => CO_N) = (0.287, 0.179);
    ifnone (CLK => CO_N) = (0.292, 0.301);
  endspecify
endmodule
`endcelldefine
