* FAS10_1: written by edder from its topology row (fa_s10t_tg); do not edit
.SUBCKT FAS10_1 A B CI SUM COUT VDD VSS
*.PININFO A:I B:I CI:I SUM:O COUT:O VDD:B VSS:B
Mb_inv_n bb B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Mb_inv_p bb B VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Mxnor_n1 x B CI VSS sg13_lv_nmos w=0.3u l=0.13u
Mxnor_p1 x bb CI VDD sg13_lv_pmos w=0.52u l=0.13u
Mxnor_n2 x CI B VSS sg13_lv_nmos w=0.3u l=0.13u
Mxnor_p2 x CI bb VDD sg13_lv_pmos w=0.52u l=0.13u
Mx_inv_n xb x VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Mx_inv_p xb x VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Msemi_p an A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Msemi_n an A x VSS sg13_lv_nmos w=0.3u l=0.13u
Msum_n1 sm x A VSS sg13_lv_nmos w=0.3u l=0.13u
Msum_p1 sm xb A VDD sg13_lv_pmos w=0.3u l=0.13u
Msum_n2 sm xb an VSS sg13_lv_nmos w=0.3u l=0.13u
Msum_p2 sm x an VDD sg13_lv_pmos w=0.3u l=0.13u
Mcout_n1 cm x CI VSS sg13_lv_nmos w=0.3u l=0.13u
Mcout_p1 cm xb CI VDD sg13_lv_pmos w=0.3u l=0.13u
Mcout_n2 cm xb A VSS sg13_lv_nmos w=0.3u l=0.13u
Mcout_p2 cm x A VDD sg13_lv_pmos w=0.3u l=0.13u
Msum_buf1_n sum_b sm VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Msum_buf1_p sum_b sm VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Msum_buf2_n SUM sum_b VSS VSS sg13_lv_nmos w=0.36u l=0.13u
Msum_buf2_p SUM sum_b VDD VDD sg13_lv_pmos w=0.625u l=0.13u
Mcout_buf1_n cout_b cm VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Mcout_buf1_p cout_b cm VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Mcout_buf2_n COUT cout_b VSS VSS sg13_lv_nmos w=0.36u l=0.13u
Mcout_buf2_p COUT cout_b VDD VDD sg13_lv_pmos w=0.625u l=0.13u
.ENDS
