# p_order is one string, not a list of device names
[XOR2_1]
topology = "xor2_static"
w = { core = 1.5, out = 2.4 }
p_order = "nor_p_a nor_p_b | aoi_p_b aoi_p_a aoi_p_c"
n_order = ["nor_n_a", "nor_n_b", "|", "aoi_n_b", "aoi_n_a", "aoi_n_c"]
restore = ["nx"]
