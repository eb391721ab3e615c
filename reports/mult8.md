# The 8x8 multiplier: synthesis

The test block multiplies two registered 8-bit operands and registers the 16-bit product and its even parity
(`rtl/mult8.v`). Its combinational core, `rtl/mult8_tree.v`, is written by `rtl/gen_mult8_tree.py`: 64
partial products by AND, a Wallace carry-save tree, a ripple carry-propagate adder, and a parity tree.

| part | cells |
| --- | --- |
| carry-save tree and final adder | 47 FA_1; 15 half adders, each an XOR2_1 and an AND; one XOR2_1 for the top bit |
| parity of the product | 15 XNOR2_1 (an XNOR of two inverted parities is the parity of both) |
| partial products and half-adder carries | 79 AND, which Yosys maps onto the kit's AND gates |

The comparison design, `rtl/mult8_kit.v`, has the same ports and registers with the product written as `*` and
the parity as a reduction, and Yosys maps it onto the kit's gates alone.

Both come from Yosys 0.69 with the same script (`flow/mult8/synth.ys.in`, run by `flow/mult8/synth.py`):
`synth -flatten`, the kit's flip-flops by `dfflibmap`, and ABC on the kit's typical Liberty
(`sg13g2_stdcell_typ_1p20V_25C.lib`); our cells enter as the typical Liberty of `lib/`. The figures are
Yosys's `stat` with both Liberty files, from the runs `make block-synth` and `make block-kit` on the commit
that adds this report.

| design | cells | area (um2) | flip-flops | Edder cells |
| --- | --- | --- | --- | --- |
| with Edder cells (`make block-synth`) | 192 | 4347.3 | 33 sg13g2_dfrbpq_1 | 47 FA_1, 16 XOR2_1, 15 XNOR2_1 |
| kit gates alone (`make block-kit`) | 367 | 5092.6 | 33 sg13g2_dfrbpq_1 | none |

The rest of the first netlist is 75 sg13g2_and2_1, 2 sg13g2_and3_1, 2 sg13g2_and4_1 and 2 sg13g2_inv_1. The
kit-only netlist holds 60 sg13g2_xnor2_1, 36 sg13g2_xor2_1, 50 sg13g2_nand2_1, 31 sg13g2_nor2_1, 30
sg13g2_nand2b_1, 24 sg13g2_a21oi_1 and 103 other gates beside its 33 flip-flops. The Edder netlist is 14.6%
smaller in cell area (4347.3 against 5092.6 um2) with 52% of the cells; FA_1 alone covers 1535 um2 of it (47
times 32.659 um2).

These are synthesis figures only: no placement, routing, timing or power yet. The routed comparison (core
area, worst setup slack at the slow corner at 10 ns, power on the bench's workload) comes with the flow, and
`block:kit_compare` stays on `signoff/pending` until then.

## Function

`signoff run signoff/mult8.toml --only function,logic` on the same tree: the bench (`tb/mult8_tb.sv`) compares
all 65,536 operand pairs, with a reset in the middle of the stream, against a cycle model of both register
stages and ends BENCH PASS; lines and branches 100% (11 of 11, 2 of 2); mutants 30 of 30 and 20 of 20 in
control logic caught; the synthesised netlist passes the bench from three random starts and from all ones;
192 cells against the 450 allowed. The checks that need the routed database or the SDC (gatesim on the final
netlist, equiv, rtl, structure, crossings) stand on `signoff/pending`.
