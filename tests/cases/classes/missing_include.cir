* an include of a file that is not there
.include "nosuch.spice"
.subckt TOP A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
