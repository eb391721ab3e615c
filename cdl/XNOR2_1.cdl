* XNOR2_1: written by edder from its topology row (xnor2_static); do not edit
.SUBCKT XNOR2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
Mnand_n_a nd A q VSS sg13_lv_nmos w=0.45u l=0.13u
Mnand_n_b q B VSS VSS sg13_lv_nmos w=0.45u l=0.13u
Mnand_p_a nd A VDD VDD sg13_lv_pmos w=0.39u l=0.13u
Mnand_p_b nd B VDD VDD sg13_lv_pmos w=0.39u l=0.13u
Moai_n_c Y nd k VSS sg13_lv_nmos w=0.715u l=0.13u
Moai_n_a k A VSS VSS sg13_lv_nmos w=0.715u l=0.13u
Moai_n_b k B VSS VSS sg13_lv_nmos w=0.715u l=0.13u
Moai_p_a Y A m VDD sg13_lv_pmos w=1.24u l=0.13u
Moai_p_b m B VDD VDD sg13_lv_pmos w=1.24u l=0.13u
Moai_p_c Y nd VDD VDD sg13_lv_pmos w=0.62u l=0.13u
.ENDS
