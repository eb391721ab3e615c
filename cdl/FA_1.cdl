* FA_1: written by edder from its topology row (fa_mirror); do not edit
.SUBCKT FA_1 A B CI SUM COUT VDD VSS
*.PININFO A:I B:I CI:I SUM:O COUT:O VDD:B VSS:B
Mc_n_a1 con A na VSS sg13_lv_nmos w=0.3u l=0.13u
Mc_n_b1 na B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Mc_n_ci con CI nb VSS sg13_lv_nmos w=0.3u l=0.13u
Mc_n_a2 nb A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Mc_n_b2 nb B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Mc_p_a1 con A pa VDD sg13_lv_pmos w=0.52u l=0.13u
Mc_p_b1 pa B VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Mc_p_ci con CI pb VDD sg13_lv_pmos w=0.52u l=0.13u
Mc_p_a2 pb A VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Mc_p_b2 pb B VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Ms_n_a1 sn A nc VSS sg13_lv_nmos w=0.45u l=0.13u
Ms_n_b1 nc B nd VSS sg13_lv_nmos w=0.45u l=0.13u
Ms_n_ci1 nd CI VSS VSS sg13_lv_nmos w=0.45u l=0.13u
Ms_n_co sn con ne VSS sg13_lv_nmos w=0.3u l=0.13u
Ms_n_a2 ne A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Ms_n_b2 ne B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Ms_n_ci2 ne CI VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Ms_p_a1 sn A pc VDD sg13_lv_pmos w=0.78u l=0.13u
Ms_p_b1 pc B pd VDD sg13_lv_pmos w=0.78u l=0.13u
Ms_p_ci1 pd CI VDD VDD sg13_lv_pmos w=0.78u l=0.13u
Ms_p_co sn con pe VDD sg13_lv_pmos w=0.52u l=0.13u
Ms_p_a2 pe A VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Ms_p_b2 pe B VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Ms_p_ci2 pe CI VDD VDD sg13_lv_pmos w=0.52u l=0.13u
Mo_n_co COUT con VSS VSS sg13_lv_nmos w=0.36u l=0.13u
Mo_p_co COUT con VDD VDD sg13_lv_pmos w=0.625u l=0.13u
Mo_n_s SUM sn VSS VSS sg13_lv_nmos w=0.36u l=0.13u
Mo_p_s SUM sn VDD VDD sg13_lv_pmos w=0.625u l=0.13u
.ENDS
