* an instance of a subcircuit that the netlist does not hold
.subckt TOP A Y VDD VSS
xone A Y VDD VSS NOKIT_INV
.ends
