* two inverters with a series NMOS each, the second through an instance of the first's subcircuit
.subckt STAGE A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=0.52u l=0.13u
X1 Y A n VSS sg13_lv_nmos w=0.3u l=0.13u
X2 n A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
.subckt TOP A Y VDD VSS
xfirst A mid VDD VSS STAGE
Xsecond mid Y VDD VSS
+ STAGE
Cw0 mid VSS 1e-16
.ends
