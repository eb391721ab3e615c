* A 4:2 compressor made of two FA_1 as signoff extracts FA_1 (make extract writes the netlist; it is not
* committed). X1 X2 X3 feed the first adder, whose SUM is S1; S1, X4 and CI feed the second.
.include "../../../build/extracted/FA_1.spice"
.subckt CMP42P X1 X2 X3 X4 CI SUM CARRY COUT VDD VSS
xfirst X1 X2 X3 S1 COUT VDD VSS FA_1
xsecond S1 X4 CI SUM CARRY VDD VSS FA_1
.ends
