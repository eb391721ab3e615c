# The 4:2 compressor proxy of cmp42_proxy.cir: two FA_1, the first on X1 X2 X3, the second on its SUM (S1),
# X4 and CI.
name = "CMP42P"
netlist = "cmp42_proxy.cir"
inputs = ["X1", "X2", "X3", "X4", "CI"]
outputs = ["SUM", "CARRY", "COUT"]
# adder cores in series, as CMP42_1's topology states it
depth = 2

[function]
SUM = "X1 ^ X2 ^ X3 ^ X4 ^ CI"
CARRY = "((X1 ^ X2 ^ X3) & X4) | (CI & ((X1 ^ X2 ^ X3) | X4))"
COUT = "(X1 & X2) | (X3 & (X1 | X2))"
