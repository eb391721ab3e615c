* CMP42_1: written by edder from its topology row (cmp42_mirror); do not edit
.SUBCKT CMP42_1 X1 X2 X3 X4 CI SUM CARRY COUT VDD VSS
*.PININFO X1:I X2:I X3:I X4:I CI:I SUM:O CARRY:O COUT:O VDD:B VSS:B
Mf1_c_n_a1 con1 X1 na1 VSS sg13_lv_nmos w=0.3u l=0.13u
Mf1_c_n_b1 na1 X2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Mf1_c_n_ci con1 X3 nb1 VSS sg13_lv_nmos w=0.3u l=0.13u
Mf1_c_n_a2 nb1 X1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Mf1_c_n_b2 nb1 X2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Mf1_c_p_a1 con1 X1 pa1 VDD sg13_lv_pmos w=0.52u l=0.13u
Mf1_c_p_b1 pa1 X2 VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Mf1_c_p_ci con1 X3 pb1 VDD sg13_lv_pmos w=0.52u l=0.13u
Mf1_c_p_a2 pb1 X1 VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Mf1_c_p_b2 pb1 X2 VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Mf1_s_n_a1 sn1 X1 nc1 VSS sg13_lv_nmos w=0.45u l=0.13u
Mf1_s_n_b1 nc1 X2 nd1 VSS sg13_lv_nmos w=0.45u l=0.13u
Mf1_s_n_ci1 nd1 X3 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
Mf1_s_n_co sn1 con1 ne1 VSS sg13_lv_nmos w=0.3u l=0.13u
Mf1_s_n_a2 ne1 X1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Mf1_s_n_b2 ne1 X2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Mf1_s_n_ci2 ne1 X3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Mf1_s_p_a1 sn1 X1 pc1 VDD sg13_lv_pmos w=0.78u l=0.13u
Mf1_s_p_b1 pc1 X2 pd1 VDD sg13_lv_pmos w=0.78u l=0.13u
Mf1_s_p_ci1 pd1 X3 VDD VDD sg13_lv_pmos w=0.78u l=0.13u
Mf1_s_p_co sn1 con1 pe1 VDD sg13_lv_pmos w=0.52u l=0.13u
Mf1_s_p_a2 pe1 X1 VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Mf1_s_p_b2 pe1 X2 VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Mf1_s_p_ci2 pe1 X3 VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Mf1_o_n_co COUT con1 VSS VSS sg13_lv_nmos w=0.36u l=0.13u
Mf1_o_p_co COUT con1 VDD VDD sg13_lv_pmos w=0.625u l=0.13u
Mf1_o_n_s S1 sn1 VSS VSS sg13_lv_nmos w=0.36u l=0.13u
Mf1_o_p_s S1 sn1 VDD VDD sg13_lv_pmos w=0.625u l=0.13u
Mf2_c_n_a1 con2 S1 na2 VSS sg13_lv_nmos w=0.3u l=0.13u
Mf2_c_n_b1 na2 X4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Mf2_c_n_ci con2 CI nb2 VSS sg13_lv_nmos w=0.3u l=0.13u
Mf2_c_n_a2 nb2 S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Mf2_c_n_b2 nb2 X4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Mf2_c_p_a1 con2 S1 pa2 VDD sg13_lv_pmos w=0.52u l=0.13u
Mf2_c_p_b1 pa2 X4 VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Mf2_c_p_ci con2 CI pb2 VDD sg13_lv_pmos w=0.52u l=0.13u
Mf2_c_p_a2 pb2 S1 VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Mf2_c_p_b2 pb2 X4 VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Mf2_s_n_a1 sn2 S1 nc2 VSS sg13_lv_nmos w=0.45u l=0.13u
Mf2_s_n_b1 nc2 X4 nd2 VSS sg13_lv_nmos w=0.45u l=0.13u
Mf2_s_n_ci1 nd2 CI VSS VSS sg13_lv_nmos w=0.45u l=0.13u
Mf2_s_n_co sn2 con2 ne2 VSS sg13_lv_nmos w=0.3u l=0.13u
Mf2_s_n_a2 ne2 S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Mf2_s_n_b2 ne2 X4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Mf2_s_n_ci2 ne2 CI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Mf2_s_p_a1 sn2 S1 pc2 VDD sg13_lv_pmos w=0.78u l=0.13u
Mf2_s_p_b1 pc2 X4 pd2 VDD sg13_lv_pmos w=0.78u l=0.13u
Mf2_s_p_ci1 pd2 CI VDD VDD sg13_lv_pmos w=0.78u l=0.13u
Mf2_s_p_co sn2 con2 pe2 VDD sg13_lv_pmos w=0.52u l=0.13u
Mf2_s_p_a2 pe2 S1 VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Mf2_s_p_b2 pe2 X4 VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Mf2_s_p_ci2 pe2 CI VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Mf2_o_n_co CARRY con2 VSS VSS sg13_lv_nmos w=0.36u l=0.13u
Mf2_o_p_co CARRY con2 VDD VDD sg13_lv_pmos w=0.625u l=0.13u
Mf2_o_n_s SUM sn2 VSS VSS sg13_lv_nmos w=0.36u l=0.13u
Mf2_o_p_s SUM sn2 VDD VDD sg13_lv_pmos w=0.625u l=0.13u
.ENDS
