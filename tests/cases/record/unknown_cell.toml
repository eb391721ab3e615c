[XOR2_1]
pads = [[-85, 1680], [-85, 1680], [-85, 1680], [-85, 1680], [-85, 1680]]

[NOCELL_1]
pads = [[0, 1680]]
