# FAS10_1's row as the topology table holds it, copied here so that the tests of split columns and poly
# bars keep their case when the table changes: the transmission-gate S10T at the full adder study's sizing,
# with its mux columns split and x joined by a poly bar across them.
[FAS10_1]
topology = "fa_s10t_tg"
drive = 1
height = 1
narrow = "floor"
w = { core = 2.0, restorer = 1.0, semi = 1.0, muxes = 1.0, buffers = 2.0 }
p_order = ["cout_buf2_p", "cout_buf1_p", "|", "b_inv_p", "xnor_p2", "xnor_p1", "cout_p1", "cout_p2", "sum_p1", "sum_p2", "|", "x_inv_p", "semi_p", "|", "sum_buf1_p", "sum_buf2_p"]
n_order = ["cout_buf2_n", "cout_buf1_n", "|", "b_inv_n", "|", "xnor_n2", "xnor_n1", "cout_n1", "cout_n2", "sum_n1", "sum_n2", "semi_n", "|", "x_inv_n", "|", "sum_buf1_n", "sum_buf2_n"]
restore = ["x", "sm", "cm"]
bars = ["x"]
