[XOR2_1]
pads = [[-85, 1700], [-85, 1700], [-85, 1700], [-85, 1700]]
