# the mirror adder row as a candidate for FA_1; it is not in the library table yet
[FA_1]
topology = "fa_mirror"
drive = 1
height = 1
narrow = "floor"
w = { carry = 1.0, sum = 1.0, out = 2.4 }
p_order = ["c_p_b2", "c_p_a2", "c_p_ci", "c_p_a1", "c_p_b1", "s_p_ci1", "s_p_b1", "s_p_a1", "s_p_co", "s_p_a2", "s_p_b2", "s_p_ci2", "o_p_co", "|", "o_p_s"]
n_order = ["c_n_b2", "c_n_a2", "c_n_ci", "c_n_a1", "c_n_b1", "s_n_ci1", "s_n_b1", "s_n_a1", "s_n_co", "s_n_a2", "s_n_b2", "s_n_ci2", "o_n_co", "|", "o_n_s"]
restore = ["con", "sn"]
