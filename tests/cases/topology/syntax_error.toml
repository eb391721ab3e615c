# the second row's header is not closed
[XNOR2_1]
topology = "xnor2_static"
w = { core = 1.5, out = 2.4 }
p_order = ["nand_p_a", "nand_p_b", "|", "oai_p_b", "oai_p_a", "oai_p_c"]
n_order = ["nand_n_a", "nand_n_b", "|", "oai_n_b", "oai_n_a", "oai_n_c"]
restore = ["nd"]

[XOR2_1
topology = "xor2_static"
