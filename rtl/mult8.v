// Edder's test block: an 8x8 unsigned multiplier. A and B are registered, their product P and its even
// parity are registered again, so a product appears two clock edges after its operands. The combinational
// core (mult8_tree, written by rtl/gen_mult8_tree.py) is a carry-save tree of Edder cells.
module mult8 (
  input  wire        clk,
  input  wire        rst_n,
  input  wire [7:0]  a,
  input  wire [7:0]  b,
  output reg  [15:0] p,
  output reg         parity_even
);
  reg  [7:0]  a_q, b_q;
  wire [15:0] product;
  wire        product_even;

  mult8_tree u_tree (.a(a_q), .b(b_q), .p(product), .parity_even(product_even));

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a_q <= 8'd0;
      b_q <= 8'd0;
      p <= 16'd0;
      parity_even <= 1'b1;      // the even parity of a product of 0
    end else begin
      a_q <= a;
      b_q <= b;
      p <= product;
      parity_even <= product_even;
    end
  end
endmodule
