#!/usr/bin/env python3
"""usage: python3 rtl/gen_mult8_tree.py [--check]; writes rtl/mult8_tree.v, the 8x8 multiplier's combinational
core: partial products by AND, a Wallace carry-save tree of full adders (three bits of a column into a sum
and a carry: FAS10_1 in the first stage, FA_1 after it) and half adders (XOR2_1 for the sum, AND for the
carry), a ripple carry-propagate adder of FA_1 and half adders, and the product's even parity by a tree of
XNOR2_1. --check fails when the committed file differs."""

import sys
from pathlib import Path

WIDTH = 8
OUT = Path(__file__).resolve().parent / "mult8_tree.v"


class Writer:
    def __init__(self):
        self.lines, self.wires = [], []
        self.count = {"FA_1": 0, "FAS10_1": 0, "XOR2_1": 0, "XNOR2_1": 0, "and": 0}

    def wire(self, name):
        self.wires.append(name)
        return name

    def full_adder(self, x, y, z, tag, cell="FA_1"):
        n = self.count["FA_1"] + self.count["FAS10_1"]
        s, c = self.wire(f"fa{n}_s"), self.wire(f"fa{n}_c")
        self.lines.append(f"  {cell} u_fa{n} (.A({x}), .B({y}), .CI({z}), .SUM({s}), .COUT({c}));  // {tag}")
        self.count[cell] += 1
        return s, c

    def half_adder(self, x, y, tag):
        n = self.count["XOR2_1"]
        s, c = self.wire(f"ha{n}_s"), self.wire(f"ha{n}_c")
        self.lines.append(f"  XOR2_1 u_ha{n} (.A({x}), .B({y}), .Y({s}));  // {tag}")
        self.lines.append(f"  assign {c} = {x} & {y};")
        self.count["XOR2_1"] += 1
        self.count["and"] += 1
        return s, c

    def xor(self, x, y, tag):
        n = self.count["XOR2_1"]
        out = self.wire(f"ha{n}_s")
        self.lines.append(f"  XOR2_1 u_ha{n} (.A({x}), .B({y}), .Y({out}));  // {tag}")
        self.count["XOR2_1"] += 1
        return out

    def xnor(self, x, y):
        n = self.count["XNOR2_1"]
        out = self.wire(f"xn{n}")
        self.lines.append(f"  XNOR2_1 u_xn{n} (.A({x}), .B({y}), .Y({out}));")
        self.count["XNOR2_1"] += 1
        return out


def build() -> tuple[str, dict]:
    w = Writer()
    # one column past the product's top: a carry into it is always 0, and it is left unread
    columns = [[] for _ in range(2 * WIDTH + 1)]
    w.lines.append("  // partial products: pp_i_j = a[j] & b[i], of weight i + j")
    for i in range(WIDTH):
        for j in range(WIDTH):
            name = w.wire(f"pp_{i}_{j}")
            w.lines.append(f"  assign {name} = a[{j}] & b[{i}];")
            columns[i + j].append(name)
            w.count["and"] += 1

    # Wallace reduction: in each stage every column's bits go three at a time into a full adder and a last
    # pair into a half adder, until no column holds more than two bits
    stage = 0
    while max(len(column) for column in columns) > 2:
        stage += 1
        w.lines.append(f"  // carry-save stage {stage}")
        following = [[] for _ in columns]
        for weight, bits in enumerate(columns):
            k = 0
            while len(bits) - k >= 3:
                s, c = w.full_adder(bits[k], bits[k + 1], bits[k + 2], f"stage {stage}, weight {weight}",
                                    "FAS10_1" if stage == 1 else "FA_1")
                following[weight].append(s)
                following[weight + 1].append(c)
                k += 3
            if len(bits) - k == 2 and len(bits) > 2:
                s, c = w.half_adder(bits[k], bits[k + 1], f"stage {stage}, weight {weight}")
                following[weight].append(s)
                following[weight + 1].append(c)
                k += 2
            following[weight].extend(bits[k:])
        columns = following

    # the carry-propagate adder: a ripple from the least weight up
    w.lines.append("  // carry-propagate adder")
    carry = None
    product = []
    for weight, bits in enumerate(columns[:2 * WIDTH]):
        bits = list(bits) + ([carry] if carry else [])
        if len(bits) == 0:
            product.append("1'b0")
            carry = None
        elif len(bits) == 1:
            product.append(bits[0])
            carry = None
        elif len(bits) == 2 and weight == 2 * WIDTH - 1:
            product.append(w.xor(bits[0], bits[1], f"adder, weight {weight}, no carry out"))
            carry = None
        elif len(bits) == 2:
            s, carry = w.half_adder(bits[0], bits[1], f"adder, weight {weight}")
            product.append(s)
        else:
            s, carry = w.full_adder(bits[0], bits[1], bits[2], f"adder, weight {weight}")
            product.append(s)
    for weight, bit in enumerate(product):
        w.lines.append(f"  assign p[{weight}] = {bit};")

    # even parity of the product: an XNOR of two inverted parities is the parity of both, so a tree of
    # XNOR2_1 gives the complement of the XOR of all sixteen bits at its root
    w.lines.append("  // even parity of p: 1 when p holds an even number of ones")
    level = [f"p[{k}]" for k in range(2 * WIDTH)]
    while len(level) > 1:
        level = [w.xnor(level[k], level[k + 1]) for k in range(0, len(level), 2)]
    w.lines.append(f"  assign parity_even = {level[0]};")

    header = [f"// Generated by rtl/gen_mult8_tree.py; do not edit. {w.count['FAS10_1']} FAS10_1, "
              f"{w.count['FA_1']} FA_1, {w.count['XOR2_1']} "
              f"XOR2_1 (half-adder sums and the top bit), {w.count['XNOR2_1']} XNOR2_1 and {w.count['and']} AND.",
              "module mult8_tree (",
              "  input  wire [7:0]  a,",
              "  input  wire [7:0]  b,",
              "  output wire [15:0] p,",
              "  output wire        parity_even",
              ");"]
    body = [f"  wire {name};" for name in w.wires] + w.lines
    return "\n".join(header + body + ["endmodule", ""]), w.count


def main(argv) -> int:
    text, count = build()
    if "--check" in argv:
        if not OUT.is_file() or OUT.read_text() != text:
            print(f"{OUT.name} is not what rtl/gen_mult8_tree.py writes: run it again", file=sys.stderr)
            return 1
        return 0
    OUT.write_text(text)
    print(f"wrote {OUT.name}: {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
