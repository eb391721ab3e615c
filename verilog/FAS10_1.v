// FAS10_1: written by python3 -m edder verilog from its topology row and the typical Liberty file; do not edit
`timescale 1ns/1ps
`celldefine
module FAS10_1 (A, B, CI, SUM, COUT);
  input A, B, CI;
  output SUM, COUT;

  assign SUM = A ^ B ^ CI;
  assign COUT = (A & B) | (CI & (A | B));

  // the delays of each timing arc at the middle of its Liberty tables (typical corner)
  specify
    if (~B&~CI) (A +=> SUM) = (0.5487, 0.5230);
    if (~B&CI) (A -=> SUM) = (0.6620, 0.6160);
    if (B&CI) (A +=> SUM) = (0.5498, 0.5210);
    if (B&~CI) (A -=> SUM) = (0.6620, 0.6160);
    if (~A&~CI) (B +=> SUM) = (0.6680, 0.6934);
    if (A&~CI) (B -=> SUM) = (0.8324, 0.7675);
    if (A&CI) (B +=> SUM) = (0.6662, 0.8175);
    if (~A&CI) (B -=> SUM) = (0.7200, 0.5755);
    if (~A&~B) (CI +=> SUM) = (0.6943, 0.6749);
    if (~A&B) (CI -=> SUM) = (0.6645, 0.5838);
    if (A&~B) (CI -=> SUM) = (0.8140, 0.8006);
    if (A&B) (CI +=> SUM) = (0.6886, 0.7812);
    if (~B&CI) (A +=> COUT) = (0.5632, 0.5167);
    if (B&~CI) (A +=> COUT) = (0.5632, 0.5167);
    if (A&~CI) (B +=> COUT) = (0.6619, 0.7398);
    if (~A&CI) (B +=> COUT) = (0.6583, 0.7232);
    if (~A&B) (CI +=> COUT) = (0.6792, 0.6491);
    if (A&~B) (CI +=> COUT) = (0.5608, 0.7243);
  endspecify
endmodule
`endcelldefine
