// XOR2_1: written by python3 -m edder verilog from its topology row and the typical Liberty file; do not edit
`timescale 1ns/1ps
`celldefine
module XOR2_1 (A, B, Y);
  input A, B;
  output Y;

  assign Y = A ^ B;

  // the delays of each timing arc at the middle of its Liberty tables (typical corner)
  specify
    if (~B) (A +=> Y) = (0.5352, 0.4967);
    if (B) (A -=> Y) = (0.4732, 0.4331);
    if (~A) (B +=> Y) = (0.5197, 0.5025);
    if (A) (B -=> Y) = (0.4791, 0.4263);
  endspecify
endmodule
`endcelldefine
