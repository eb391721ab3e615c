[XNOR2_1]
topology = "xnor2_static"
drive = 1
height = 2
narrow = "floor"
w = { core = 1.5, out = 2.38 }
p_order = ["nand_p_a", "nand_p_b", "|", "oai_p_b", "oai_p_a", "oai_p_c"]
n_order = ["nand_n_a", "nand_n_b", "|", "oai_n_b", "oai_n_a", "oai_n_c"]
restore = ["nd"]
