# the transmission-gate S10T as a candidate for FAS10_1, at the sizing the full adder study chose
# (steering core 2, restorer 1, semi-inverter 1, muxes 1, buffers at twice the paper rule); not drawn yet
[FAS10_1]
topology = "fa_s10t_tg"
drive = 1
height = 1
narrow = "floor"
w = { core = 2.0, restorer = 1.0, semi = 1.0, muxes = 1.0, buffers = 2.0 }
p_order = ["b_inv_p", "|", "xnor_p1", "xnor_p2", "|", "x_inv_p", "semi_p", "sum_p2", "sum_p1", "cout_p2", "cout_p1", "|", "sum_buf1_p", "sum_buf2_p", "|", "cout_buf1_p", "cout_buf2_p"]
n_order = ["b_inv_n", "|", "xnor_n1", "xnor_n2", "|", "x_inv_n", "|", "semi_n", "sum_n2", "sum_n1", "cout_n2", "cout_n1", "|", "sum_buf1_n", "sum_buf2_n", "|", "cout_buf1_n", "cout_buf2_n"]
restore = ["x", "sm", "cm"]
