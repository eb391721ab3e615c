// XNOR2_1: written by python3 -m edder verilog from its topology row and the typical Liberty file; do not edit
`timescale 1ns/1ps
`celldefine
module XNOR2_1 (A, B, Y);
  input A, B;
  output Y;

  assign Y = ~(A ^ B);

  // the delays of each timing arc at the middle of its Liberty tables (typical corner)
  specify
    if (~B) (A -=> Y) = (0.4875, 0.4218);
    if (B) (A +=> Y) = (0.4996, 0.4765);
    if (~A) (B -=> Y) = (0.4764, 0.4294);
    if (A) (B +=> Y) = (0.4990, 0.4853);
  endspecify
endmodule
`endcelldefine
