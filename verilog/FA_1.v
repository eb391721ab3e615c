// FA_1: written by python3 -m edder verilog from its topology row and the typical Liberty file; do not edit
`timescale 1ns/1ps
`celldefine
module FA_1 (A, B, CI, SUM, COUT);
  input A, B, CI;
  output SUM, COUT;

  assign SUM = A ^ B ^ CI;
  assign COUT = (A & B) | (CI & (A | B));

  // the delays of each timing arc at the middle of its Liberty tables (typical corner)
  specify
    if (~B&~CI) (A +=> SUM) = (0.5439, 0.5479);
    if (~B&CI) (A -=> SUM) = (0.7127, 0.6687);
    if (B&CI) (A +=> SUM) = (0.5495, 0.5455);
    if (B&~CI) (A -=> SUM) = (0.6824, 0.6932);
    if (~A&~CI) (B +=> SUM) = (0.5505, 0.5454);
    if (A&~CI) (B -=> SUM) = (0.6893, 0.6940);
    if (A&CI) (B +=> SUM) = (0.5431, 0.5466);
    if (~A&CI) (B -=> SUM) = (0.7085, 0.6876);
    if (~A&~B) (CI +=> SUM) = (0.5721, 0.5342);
    if (~A&B) (CI -=> SUM) = (0.6858, 0.6767);
    if (A&~B) (CI -=> SUM) = (0.6819, 0.6684);
    if (A&B) (CI +=> SUM) = (0.5378, 0.5637);
    if (~B&CI) (A +=> COUT) = (0.5941, 0.6213);
    if (B&~CI) (A +=> COUT) = (0.6063, 0.6049);
    if (A&~CI) (B +=> COUT) = (0.6053, 0.6108);
    if (~A&CI) (B +=> COUT) = (0.6067, 0.6151);
    if (~A&B) (CI +=> COUT) = (0.5938, 0.6042);
    if (A&~B) (CI +=> COUT) = (0.5905, 0.6021);
  endspecify
endmodule
`endcelldefine
