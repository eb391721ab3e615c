// The comparison design of mult8 (make block-kit, outside CI): the same ports and registers, with the product
// written as * and its even parity as a reduction, for Yosys to map onto the kit's gates alone.
module mult8 (
  input  wire        clk,
  input  wire        rst_n,
  input  wire [7:0]  a,
  input  wire [7:0]  b,
  output reg  [15:0] p,
  output reg         parity_even
);
  reg  [7:0]  a_q, b_q;
  wire [15:0] product = a_q * b_q;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a_q <= 8'd0;
      b_q <= 8'd0;
      p <= 16'd0;
      parity_even <= 1'b1;
    end else begin
      a_q <= a;
      b_q <= b;
      p <= product;
      parity_even <= ~^product;
    end
  end
endmodule
