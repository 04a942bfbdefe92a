// written by zipfa.verilog from cells/library.toml and lib/zipfa_typ_1p20V_25C.lib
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

  specify
    if (B == 1'b0 && CI == 1'b1 && CLK == 1'b1) (A => S_N) = 0.520;
    if (B == 1'b1 && CI == 1'b0 && CLK == 1'b1) (A => S_N) = 0.680;
    if (B == 1'b0 && CI == 1'b0 && CLK == 1'b1) (A => S_N) = 0.352;
    if (B == 1'b1 && CI == 1'b1 && CLK == 1'b1) (A => S_N) = 0.312;
    ifnone (A => S_N) = 0.680;
    if (A == 1'b0 && CI == 1'b1 && CLK == 1'b1) (B => S_N) = 0.510;
    if (A == 1'b1 && CI == 1'b0 && CLK == 1'b1) (B => S_N) = 0.672;
    if (A == 1'b0 && CI == 1'b0 && CLK == 1'b1) (B => S_N) = 0.357;
    if (A == 1'b1 && CI == 1'b1 && CLK == 1'b1) (B => S_N) = 0.325;
    ifnone (B => S_N) = 0.672;
    if (A == 1'b0 && B == 1'b1 && CLK == 1'b1) (CI => S_N) = 0.633;
    if (A == 1'b1 && B == 1'b0 && CLK == 1'b1) (CI => S_N) = 0.636;
    if (A == 1'b0 && B == 1'b0 && CLK == 1'b1) (CI => S_N) = 0.329;
    if (A == 1'b1 && B == 1'b1 && CLK == 1'b1) (CI => S_N) = 0.334;
    ifnone (CI => S_N) = 0.636;
    if (A == 1'b0 && B == 1'b0 && CI == 1'b1) (CLK => S_N) = (0.428, 0.469);
    if (A == 1'b0 && B == 1'b1 && CI == 1'b0) (CLK => S_N) = (0.419, 0.625);
    if (A == 1'b1 && B == 1'b0 && CI == 1'b0) (CLK => S_N) = (0.420, 0.622);
    if (A == 1'b1 && B == 1'b1 && CI == 1'b1) (CLK => S_N) = (0.432, 0.352);
    ifnone (CLK => S_N) = (0.432, 0.625);
    if (B == 1'b0 && CI == 1'b1 && CLK == 1'b1) (A => CO) = 0.463;
    if (B == 1'b1 && CI == 1'b0 && CLK == 1'b1) (A => CO) = 0.600;
    ifnone (A => CO) = 0.600;
    if (A == 1'b0 && CI == 1'b1 && CLK == 1'b1) (B => CO) = 0.454;
    if (A == 1'b1 && CI == 1'b0 && CLK == 1'b1) (B => CO) = 0.592;
    ifnone (B => CO) = 0.592;
    if (A == 1'b0 && B == 1'b1 && CLK == 1'b1) (CI => CO) = 0.553;
    if (A == 1'b1 && B == 1'b0 && CLK == 1'b1) (CI => CO) = 0.555;
    ifnone (CI => CO) = 0.555;
    if (A == 1'b0 && B == 1'b0 && CI == 1'b0) (CLK => CO) = (0.475, 0.360);
    if (A == 1'b0 && B == 1'b0 && CI == 1'b1) (CLK => CO) = (0.432, 0.411);
    if (A == 1'b0 && B == 1'b1 && CI == 1'b0) (CLK => CO) = (0.415, 0.543);
    if (A == 1'b1 && B == 1'b0 && CI == 1'b0) (CLK => CO) = (0.416, 0.540);
    ifnone (CLK => CO) = (0.475, 0.543);
  endspecify
endmodule
`endcelldefine
