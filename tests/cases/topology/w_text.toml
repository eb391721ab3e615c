# w names no group: a word where the table of multipliers belongs
[XOR2_1]
topology = "xor2_static"
w = "wide"
p_order = ["nor_p_a", "nor_p_b", "|", "aoi_p_b", "aoi_p_a", "aoi_p_c"]
n_order = ["nor_n_a", "nor_n_b", "|", "aoi_n_b", "aoi_n_a", "aoi_n_c"]
restore = ["nx"]
