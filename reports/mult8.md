# The 8x8 multiplier: synthesis, placement and routing

The test block multiplies two registered 8-bit operands and registers the 16-bit product and its even parity
(`rtl/mult8.v`). Its combinational core, `rtl/mult8_tree.v`, is written by `rtl/gen_mult8_tree.py`: 64
partial products by AND, a Wallace carry-save tree, a ripple carry-propagate adder, and a parity tree.

| part | cells |
| --- | --- |
| carry-save tree, first stage | 16 FAS10_1 |
| carry-save tree after it, and the final adder | 31 FA_1; 15 half adders, each an XOR2_1 and an AND; one XOR2_1 for the top bit |
| parity of the product | 15 XNOR2_1 (an XNOR of two inverted parities is the parity of both) |
| partial products and half-adder carries | 79 AND, which Yosys maps onto the kit's AND gates |

The comparison design, `rtl/mult8_kit.v`, has the same ports and registers with the product written as `*` and
the parity as a reduction, and Yosys maps it onto the kit's gates alone.

## Synthesis

Both come from Yosys 0.69 with the same script (`flow/mult8/synth.ys.in`, run by `flow/mult8/synth.py`):
`synth -flatten`, the kit's flip-flops by `dfflibmap`, and ABC on the kit's typical Liberty
(`sg13g2_stdcell_typ_1p20V_25C.lib`); our cells enter as the typical Liberty of `lib/`. The figures are
Yosys's `stat` with both Liberty files, from the runs `make block-synth` and `make block-kit` at commit
a72a8fe, which adds FAS10_1 to the tree.

| design | cells | area (um2) | flip-flops | Edder cells |
| --- | --- | --- | --- | --- |
| with Edder cells (`make block-synth`) | 192 | 4492.5 | 33 sg13g2_dfrbpq_1 | 16 FAS10_1, 31 FA_1, 16 XOR2_1, 15 XNOR2_1 |
| kit gates alone (`make block-kit`) | 367 | 5092.6 | 33 sg13g2_dfrbpq_1 | none |

The rest of the first netlist is 75 sg13g2_and2_1, 2 sg13g2_and3_1, 2 sg13g2_and4_1 and 2 sg13g2_inv_1. The
kit-only netlist holds 60 sg13g2_xnor2_1, 36 sg13g2_xor2_1, 50 sg13g2_nand2_1, 31 sg13g2_nor2_1, 30
sg13g2_nand2b_1, 24 sg13g2_a21oi_1 and 103 other gates beside its 33 flip-flops. The Edder netlist is 11.8%
smaller in cell area (4492.5 against 5092.6 um2) with 52% of the cells; its full adders cover 1680.1 um2 of
it (16 FAS10_1 at 41.731 um2 and 31 FA_1 at 32.659 um2).

## Placed and routed

`make block` places and routes the netlist with ORFS (ihp-sg13g2, `flow/mult8/config.mk`) on two threads: a
core of 200 sites by 25 rows (96.0 by 94.5 um) whose origin lies on the 0.48 um and 0.42 um tracks, tracks of
our own on Metal1 to Metal5, the kit's fill cells without decaps, the slow and fast corners with our Liberty
beside the kit's, and the SDC read again after clock tree synthesis. `make block-kit` runs the kit-only
netlist through the same floorplan and settings (`flow/mult8/config_kit.mk`). The figures are signoff's,
from `signoff run signoff/mult8.toml --record` on the block that CI placed and routed from commit b9d1a48
(whole, recorded in `runs/signoff.csv`; that commit's Liberty, from the characteriser in jobs, moved the
wire length by 3% from the run of a72a8fe) and
`signoff run signoff/mult8_kit.toml --only timing,layout` at commit e41ded4 (`make block-kit`, on the kit-only
netlist, which FAS10_1 does not change); power is signoff's, on the bench's workload at 10 ns with parasitics
extracted from the layout.

| figure | with Edder cells | kit gates alone |
| --- | --- | --- |
| core area (um2) | 9072 | 9072 |
| cell area after placement and routing (um2) | 4966.0 | 5660.9 |
| wire length (um) | 5823 | 7479 |
| worst setup slack at slow_1p08V_125C, 10 ns clock (ns) | 3.140 | 4.176 |
| worst hold slack over the three corners (ns) | 0.086 | 0.078 |
| power on the bench's workload (mW) | 0.340 | 0.371 |
| of which combinational (mW) | 0.054 | 0.081 |

With Edder cells the block takes 12.3% less cell area, 22% less wire and 8.3% less power, and has 1.04 ns
less setup slack at the slow corner. At commit a72a8fe its worst path there (signoff's setup report of that
corner) ran from
b_q[4] through an AND, a FAS10_1 and two FA_1 of the carry-save tree, six FA_1 of the ripple adder, the top
bit's XOR2_1 and four XNOR2_1 of the parity tree into the parity register: 6.43 ns of the period; the path
of b9d1a48 was not read. The
kit-only block's paths were not read. Both sign off at every corner; for the Edder block the whole run ends
SIGNOFF PASS, and signoff/edder.toml's `routed` check takes its database and GDS.

## Function

`signoff run signoff/mult8.toml` at the same commit, a72a8fe: the bench (`tb/mult8_tb.sv`) compares all
65,536 operand pairs, with a reset in the middle of the stream, against a cycle model of both register stages
and ends BENCH PASS; lines and branches 100% (11 of 11, 2 of 2); mutants 30 of 30 and 20 of 20 in control
logic caught; the synthesised and the final netlist pass the bench from three random starts and from all
ones; 192 cells against the 450 allowed.
