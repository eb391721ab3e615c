* a device with three nodes
.subckt TOP A Y VDD VSS
X0 Y A VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
