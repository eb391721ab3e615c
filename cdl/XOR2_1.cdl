* XOR2_1: written by edder from its topology row (xor2_static); do not edit
.SUBCKT XOR2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
Mnor_n_a nx A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Mnor_n_b nx B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Mnor_p_a p1 A VDD VDD sg13_lv_pmos w=0.78u l=0.13u
Mnor_p_b nx B p1 VDD sg13_lv_pmos w=0.78u l=0.13u
Maoi_n_a Y A n1 VSS sg13_lv_nmos w=0.715u l=0.13u
Maoi_n_b n1 B VSS VSS sg13_lv_nmos w=0.715u l=0.13u
Maoi_n_c Y nx VSS VSS sg13_lv_nmos w=0.36u l=0.13u
Maoi_p_a m A VDD VDD sg13_lv_pmos w=1.24u l=0.13u
Maoi_p_b m B VDD VDD sg13_lv_pmos w=1.24u l=0.13u
Maoi_p_c Y nx m VDD sg13_lv_pmos w=1.24u l=0.13u
.ENDS
