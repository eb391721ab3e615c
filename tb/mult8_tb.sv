// Bench of mult8: every one of the 65,536 operand pairs, with a reset in the middle of the stream, against a
// cycle model of the two register stages; ends BENCH PASS, or BENCH FAIL at the first wrong output.
`timescale 1ns/1ps
module mult8_tb;
  real period_ns = 10.0;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [7:0] a = 8'd0, b = 8'd0;
  wire [15:0] p;
  wire parity_even;

  mult8 dut (.clk(clk), .rst_n(rst_n), .a(a), .b(b), .p(p), .parity_even(parity_even));

  // the model: the operand and product registers as the design holds them
  logic [7:0] a_m = 8'd0, b_m = 8'd0;
  logic [15:0] p_m = 16'd0;
  logic even_m = 1'b1;
  int unsigned cycles = 0;
  int unsigned errors = 0;
  localparam int unsigned WATCHDOG = 70000;

  initial begin
    if ($value$plusargs("period_ns=%f", period_ns)) ;
    forever #(period_ns / 2.0) clk = ~clk;
  end

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a_m <= 8'd0; b_m <= 8'd0; p_m <= 16'd0; even_m <= 1'b1;
    end else begin
      a_m <= a; b_m <= b; p_m <= 16'(a_m) * 16'(b_m); even_m <= ~^(16'(a_m) * 16'(b_m));
    end
  end

  // outputs are compared half a period after each rising edge, inputs change there too
  task automatic check_cycle();
    @(negedge clk);
    cycles++;
    if (cycles > WATCHDOG) begin
      $display("BENCH FAIL: watchdog after %0d cycles", cycles);
      $finish;
    end
    if (p !== p_m || parity_even !== even_m) begin
      errors++;
      $display("BENCH FAIL: cycle %0d: p = %h, parity_even = %b; expected %h, %b", cycles, p, parity_even,
               p_m, even_m);
      $finish;
    end
  endtask

  initial begin
    int unsigned pair;
    repeat (3) check_cycle();
    rst_n = 1'b1;
    for (pair = 0; pair < 65536; pair++) begin
      a = pair[7:0];
      b = pair[15:8];
      // a reset in the middle of the stream, with nonzero operands and product registered
      if (pair == 40000) begin
        rst_n = 1'b0;
        check_cycle();
        check_cycle();
        rst_n = 1'b1;
      end
      check_cycle();
    end
    repeat (3) check_cycle();
    $display("FIGURE cycles %0d", cycles);
    if (errors == 0) $display("BENCH PASS");
    $finish;
  end
endmodule
