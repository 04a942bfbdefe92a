// written by zipfa.verilog from cells/library.toml and lib/zipfa_typ_1p20V_25C.lib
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

  specify
    if (B == 1'b0 && CI == 1'b0) (A => S) = (0.179, 0.222);
    if (B == 1'b0 && CI == 1'b1) (A => S) = (0.259, 0.245);
    if (B == 1'b1 && CI == 1'b0) (A => S) = (0.260, 0.247);
    if (B == 1'b1 && CI == 1'b1) (A => S) = (0.202, 0.186);
    ifnone (A => S) = (0.260, 0.247);
    if (A == 1'b0 && CI == 1'b0) (B => S) = (0.174, 0.222);
    if (A == 1'b0 && CI == 1'b1) (B => S) = (0.260, 0.247);
    if (A == 1'b1 && CI == 1'b0) (B => S) = (0.259, 0.245);
    if (A == 1'b1 && CI == 1'b1) (B => S) = (0.202, 0.179);
    ifnone (B => S) = (0.260, 0.247);
    if (A == 1'b0 && B == 1'b0) (CI => S) = (0.176, 0.223);
    if (A == 1'b0 && B == 1'b1) (CI => S) = (0.252, 0.241);
    if (A == 1'b1 && B == 1'b0) (CI => S) = (0.252, 0.237);
    if (A == 1'b1 && B == 1'b1) (CI => S) = (0.201, 0.180);
    ifnone (CI => S) = (0.252, 0.241);
    if (B == 1'b0 && CI == 1'b1) (A => CO) = (0.187, 0.201);
    if (B == 1'b1 && CI == 1'b0) (A => CO) = (0.187, 0.201);
    ifnone (A => CO) = (0.187, 0.201);
    if (A == 1'b0 && CI == 1'b1) (B => CO) = (0.184, 0.204);
    if (A == 1'b1 && CI == 1'b0) (B => CO) = (0.188, 0.197);
    ifnone (B => CO) = (0.188, 0.204);
    if (A == 1'b0 && B == 1'b1) (CI => CO) = (0.180, 0.195);
    if (A == 1'b1 && B == 1'b0) (CI => CO) = (0.181, 0.195);
    ifnone (CI => CO) = (0.181, 0.195);
  endspecify
endmodule
`endcelldefine
