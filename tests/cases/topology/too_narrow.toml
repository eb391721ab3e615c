# core = 0.95 puts the NOR's NMOS at 0.1425 um, just under Act.a (0.15 um)
[XOR2_1]
topology = "xor2_static"
w = { core = 0.95, out = 2.4 }
p_order = ["nor_p_a", "nor_p_b", "|", "aoi_p_b", "aoi_p_a", "aoi_p_c"]
n_order = ["nor_n_a", "nor_n_b", "|", "aoi_n_b", "aoi_n_a", "aoi_n_c"]
restore = ["nx"]
