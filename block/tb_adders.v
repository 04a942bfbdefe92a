`timescale 1ns/10ps
module tb_adders;
  localparam integer PERIOD = 10;
  localparam integer PAIRS = 256;
  localparam integer ADDERS = 2;

  reg clk = 1'b0;
  reg [7:0] a = 8'd0, b = 8'd0;
  reg ci = 1'b0;
  wire [7:0] s_kit, s_cmos;
  wire co_kit, co_cmos;

  zipfa_adders dut (
      .clk(clk),
      .a(a),
      .b(b),
      .ci(ci),
      .s_kit(s_kit),
      .co_kit(co_kit),
      .s_cmos(s_cmos),
      .co_cmos(co_cmos)
  );

  always #(PERIOD / 2) clk = ~clk;

  // operands in the input registers, whose sum the output registers take at the next edge
  reg [16:0] operands;
  reg [8:0] expected;
  integer seed = 20261220;
  integer edges = 0, vectors = 0, checked = 0, errors = 0, pair;

  task check(input [8:0] result, input [8*8-1:0] name);
    begin
      checked = checked + 1;
      if (result !== expected) begin
        errors = errors + 1;
        $display("zipfa_gatesim error %0s a=%h b=%h ci=%b got %h expected %h", name,
                 operands[16:9], operands[8:1], operands[0], result, expected);
      end
    end
  endtask

  task apply(input [7:0] next_a, input [7:0] next_b, input next_ci);
    begin
      @(negedge clk);
      a = next_a;
      b = next_b;
      ci = next_ci;
      @(posedge clk);
      #1;
      edges = edges + 1;
      if (edges > 1) begin
        vectors = vectors + 1;
        check({co_kit, s_kit}, "kit");
        check({co_cmos, s_cmos}, "cmos");
      end
      operands = {next_a, next_b, next_ci};
      expected = next_a + next_b + next_ci;
    end
  endtask

  initial begin
    for (pair = 0; pair < PAIRS; pair = pair + 1)
      apply($random(seed), $random(seed), $random(seed));

    // full carry ripples
    apply(8'hFF, 8'h01, 1'b0);
    apply(8'h01, 8'hFF, 1'b0);
    apply(8'hFF, 8'h01, 1'b1);
    apply(8'h01, 8'hFF, 1'b1);

    // one more edge to take the last sum
    apply(8'h00, 8'h00, 1'b0);

    $display("zipfa_gatesim adders=%0d vectors=%0d checked=%0d errors=%0d", ADDERS, vectors, checked,
             errors);
    $finish;
  end
endmodule
