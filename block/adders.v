module zipfa_ripple_cmos (
    input  [7:0] a,
    input  [7:0] b,
    input        ci,
    output [7:0] s,
    output       co
);
  wire [8:0] carry;

  assign carry[0] = ci;
  assign co = carry[8];

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : slice
      zipfa_fa_cmos_1 fa (
          .A (a[i]),
          .B (b[i]),
          .CI(carry[i]),
          .S (s[i]),
          .CO(carry[i+1])
      );
    end
  endgenerate
endmodule

module zipfa_adders (
    input            clk,
    input      [7:0] a,
    input      [7:0] b,
    input            ci,
    output reg [7:0] s_kit,
    output reg       co_kit,
    output reg [7:0] s_cmos,
    output reg       co_cmos
);
  reg [7:0] a_q, b_q;
  reg ci_q;

  always @(posedge clk) begin
    a_q  <= a;
    b_q  <= b;
    ci_q <= ci;
  end

  // reference adder on kit gates
  always @(posedge clk) {co_kit, s_kit} <= a_q + b_q + ci_q;

  // one ripple adder per topology
  wire [7:0] s_cmos_d;
  wire       co_cmos_d;

  zipfa_ripple_cmos adder_cmos (
      .a (a_q),
      .b (b_q),
      .ci(ci_q),
      .s (s_cmos_d),
      .co(co_cmos_d)
  );

  always @(posedge clk) {co_cmos, s_cmos} <= {co_cmos_d, s_cmos_d};
endmodule
