# aoi_p_c (Y, m) cannot share diffusion with nor_p_b (nx, p1) without a break
[XOR2_1]
topology = "xor2_static"
w = { core = 1.5, out = 2.4 }
p_order = ["nor_p_a", "nor_p_b", "aoi_p_c", "aoi_p_b", "aoi_p_a"]
n_order = ["nor_n_a", "nor_n_b", "aoi_n_c", "aoi_n_b", "aoi_n_a"]
restore = ["nx"]
