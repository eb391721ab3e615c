# Edder

Edder generates adder-family standard cells for IHP SG13G2 from a topology table. Each row of
`cells/topologies.toml` becomes a finished cell that abuts the kit's `sg13g2_stdcell`: GDS, CDL, LEF, Liberty at
the kit's three PVT points and a Verilog model now, with a datasheet to follow. The circuits come from the paper "Two New Low Power
High Performance Full Adders with Minimum Gates", rebuilt from its text and rerun at 1.2 V on extracted cells.

## Two commands

On a fresh machine, from the repository's root:

    make cells     # installs the Python packages, then writes build/gds, build/cdl and build/lef
    make check     # installs, rebuilds and characterises every cell, runs pytest, builds the multiplier,
                   # then `signoff run` on signoff/edder.toml and signoff/mult8.toml

The tests alone are `make test`, which brings the cells and their extracted netlists up to date first (a few
seconds once `make cells` has run). `make setup`, which every target that runs Python calls, makes a virtual
environment in `.venv/` inside the work tree and installs the package there, editable, with its dependencies.
The machine's own Python is left alone, and two clones on one machine (a work tree and CI's clone) never load
each other's code. The Python commands in this README are written with the tree's interpreter,
`.venv/bin/python3`, so they work as written from the root in a plain shell once `make setup` has run, and so do
signoff's benches and faults, which name it too. Entering the environment first (`. .venv/bin/activate`) lets
you drop the prefix. The Makefile sets PDK to `ihp-sg13g2` whatever the shell holds, because the project draws
for SG13G2 alone.

`make check` is what CI (`.ci/run`) runs: setup, cells, characterisation (`make lib`), the pin-access run, pytest,
the multiplier's synthesis, placement and routing (`make block`, ORFS on two threads), the whole sign-off of
the cells (whose `routed` check takes that block) and the whole sign-off of the multiplier (`make
signoff-block`). Each stage prints its wall time and its CPU time (user plus system,
with every process it started). Before the stages, CI times one fixed reference run, FA_1's specification bench
at the typical corner on the schematic (`make reference`). Machines here differ in speed, by about four times
in one comparison whose runs are not recorded, so a stage time is read against that reference. `make views` copies the rebuilt CDL, LEF and Liberty over the
committed `cdl/`, `lef/` and `lib/` and writes `verilog/` from the committed typical Liberty; the sign-off's
`rebuilt` check holds the committed CDL, LEF and Liberty to a fresh build (Liberty figures within 1%), and a
pytest holds `verilog/` to the committed Liberty.

Cells are built in parallel, one process per cell, each into its own folder under `build/cells/`. Routing is
searched once and recorded: `cells/routing.toml` holds each cell's winning gate contact places, and a rebuild
routes that choice once and draws the same shapes. After a change to a cell's row,
`.venv/bin/python3 -m edder cells --search NAME` (or `make search` for all) searches again and rewrites the
record. A record that no longer routes
stops the build with a message that names the cell, and a cell with no record is not built.

## Sign-off

The project is judged by `signoff`, a tool this project needs on the machine (it is not part of the repository).
`signoff run signoff/edder.toml` runs every check of the cell library: the kit's KLayout DRC, abutment, LVS with
Magic and Netgen, extraction, LEF against layout, originality, logic, Liberty and arcs. Only a last line
of `SIGNOFF PASS` is signed off. While work is open the run ends `SIGNOFF OPEN`, and `signoff/pending` lists, row by
row, everything that is not met yet. The specification is locked: `signoff/edder.limits.toml` is an unchanged copy.

## What is needed

| what | where it comes from |
| --- | --- |
| Python 3.11 with its `venv` module | the machine's `python3` |
| `gdstk`, `klayout`, `liberty-parser` 0.0.29, `pytest` | PyPI, installed into `.venv/` by `make setup` (part of every command); `liberty-parser` writes and reads every Liberty file |
| the IHP SG13G2 kit | `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) |
| KLayout, Magic, Netgen, ngspice 45, OpenROAD, Yosys, Verilator, `patch`, `signoff` | on the machine's PATH; CI stops with a message if one is missing (signoff applies the planted faults with `patch`) |

No Debian package is installed: every tool the flow calls is already part of the machine image.

## Cells

| cell | topology | transistors | size | status |
| --- | --- | --- | --- | --- |
| XOR2_1 | NOR2 into AOI21 (static CMOS) | 10 | 8 sites, 14.515 um2 | clean in DRC, LVS, abutment, LEF and pin access; meets its spec rows; Liberty and Verilog pass logic, liberty and arcs |
| XNOR2_1 | NAND2 into OAI21 (static CMOS) | 10 | 8 sites, 14.515 um2 | clean in DRC, LVS, abutment, LEF and pin access; meets its spec rows; Liberty and Verilog pass logic, liberty and arcs |
| FA_1 | mirror adder, an inverter on each output | 28 | 18 sites, 32.659 um2 | clean in DRC, LVS, abutment, LEF and pin access; meets its spec rows; Liberty and Verilog pass logic, liberty and arcs |
| FAS10_1 | the paper's S10T with a transmission-gate XNOR, inverters of B and x, transmission-gate muxes and its two-inverter buffers | 26 | 23 sites, 41.731 um2 (one over its goal) | clean in DRC, LVS, abutment, LEF and pin access; meets its spec rows; Liberty and Verilog pass logic, liberty and arcs; Table I's eight rows right on the extracted cell |
| CMP42_1 | 4:2 compressor on two rows: a mirror adder of X1 X2 X3 (COUT, and S1 through an inverter) below, one of S1 X4 CI (CARRY, SUM) above | 56 | 19 double-height sites, 68.947 um2 | clean in DRC, LVS, abutment, LEF and pin access; meets its spec rows; Liberty and Verilog pass logic, liberty and arcs; not yet placed in the block |

The status is that of the whole sign-off and the pin-access run in CI on commit d88a1d8 (a clean clone with an
empty HOME on two cores, green in 3,356 s).

The specification's swing and restore rows run on the extracted cells at -40 C at each corner, with every input
driven through the kit's `sg13g2_inv_1`. `benches/spec_bench.py` is the bench, which signoff runs as a command.
It writes two decks from the walk and the cell's restore nodes: a transient that carries only the cell and its
drivers and saves only the probed nodes, and a DC deck whose copies of the cell, with each restore node forced
from one sweep, give the switching threshold of every restoring stage. `benches/restore.py` turns the two into
figures. The transient's largest step is 100 ps. In a sweep of that step on the cells as first drawn (commit
e5d8c51; the run is not recorded), 100 ps moved no figure by more than 0.8 mV from a 5 ps run at any of the
three corners. In the whole `signoff run signoff/edder.toml` of CI on commit b9d1a48 (spec check, report.json),
every drawn cell gives a swing_frac of 0.9997 or more, and the least restore margin is 0.517 V (XOR2_1, slow
corner). FA_1's is 0.533 V and FAS10_1's 0.530 V. In the CI of d88a1d8, CMP42_1's swing_frac is 0.99993 and its
least restore margin 0.532 V (slow corner). Its bench walks all 992 ordered pairs of its five inputs in four
segments, side by side, each starting from the operating point of the vector where the one before ends.

The two-input cells were chosen by a schematic study of six candidates over all 12 input transitions at the
corners and at -40 C (`reports/xor_study.md`, made by `.venv/bin/python3 study/xor/run.py`). The paper's 4T and 3T cores
lose a threshold and fail at slow or cold points, while the static pair holds every point with full swing.

The full adders follow the same route (`reports/fa_study.md`, made by `.venv/bin/python3 study/fa/run.py`). Over the
56-transition walk at six points, the paper's S10T fails everywhere, the restored S10T fails at ss -40 C 1.08 V,
and the transmission-gate S10T and the 28-transistor mirror adder hold every point. FAS10_1 takes the
transmission-gate S10T. As `signoff extract` writes it, it has no wrong vector at tt 27 C 1.2 V or at ss -40 C
1.08 V, where the paper-exact S10T has 7 and 27 on the schematic (`reports/fa_extracted.md`, made by
`.venv/bin/python3 study/fa/extracted.py`). The function `edder.tableone.run` checks Table I's eight rows on a netlist, and
reports a missing steering node apart from a wrong row; `tests/test_table_one.py` runs it on the extracted
FAS10_1, where all eight rows are right, and signoff runs it as the command bench `fas10_1_table1`
(`benches/table_one_bench.py`) for our own spec row `FAS10_1_table1`. Two planted faults cut FAS10_1's XNOR
node in its layout (`tests/faults/fas10_xnor_cut.patch`): signoff's LVS fails, and the Table I row reports all
eight rows with the node missing.

## Liberty and Verilog

`make lib` extracts every drawn cell with `signoff extract` (the netlist that signoff simulates) and writes
`build/lib/edder_typ_1p20V_25C.lib`, `edder_slow_1p08V_125C.lib` and `edder_fast_1p32V_m40C.lib`, the corners of
the locked specification and the kit's own PVT points. `.venv/bin/python3 -m edder lib` (`edder/characterise.py`,
`edder/classes.py`, `edder/libfile.py`) splits the work into small ngspice jobs, one thread each, in one pool over
the cores. The leakage jobs run first, one per cell and corner, because their operating points also give each
cell's side-state classes and so the walk its grid points run. The grid points then run in jobs of one point of a
cell at a corner, or a few where the cell is cheap (a whole row of five for XOR2_1 and XNOR2_1, three for the
full adders, by devices times transitions), costliest first. Each job has its own folder under
`build/char/CORNER/CELL/`. The Liberty is assembled once every job of a cell is in, and a failed job fails the
cell with a line that names the corner and the grid point. Nothing in it is random.

- The grid is 5 x 5, five of the kit's seven index points each: input slew 0.0186 to 2.5074 ns, load 0.001 to
  0.3 pF. Thresholds and units are the kit's: delays at 50%, slews from 20 to 80%, ns, pF, pJ and pW.
- Side-state classes. Two side states of an input are one class when every net that shares a device (gate,
  source or drain) with a net that the toggle moves sits at the same level in both, before and after the
  toggle. The levels are those of the leakage job's operating points, compared within 2% of VDD, and the
  devices are those of the extracted netlist. Two states share a class only where they do at all three corners.
  No class is ever formed from delays that happen to look alike. In each of the four drawn cells every class
  holds one state. In a 4:2 compressor, X4 and CI reach the first adder only through the restored S1, so each has
  four classes instead of sixteen (see the compressor case below).
- At each grid point one transient walks a closed walk from all inputs low that holds a rise and a fall of
  every class of every input, from one member of the class. For the four drawn cells that is every
  single-input transition once, the same Euler circuit of the input cube as before classes (8 steps for two
  inputs, 24 for three), so their Liberty came out byte for byte the same (`make lib` on the work trees of
  e0f7b54 and ff64c94, each compared by `cmp` with the committed `lib/`). Where the classes' transitions do
  not meet, the walk joins them by the shortest way there and back, and those moves are simulated but not
  measured. A walk that cannot be built stops with one line.
- Each input is a straight ramp from rail to rail whose 20 to 80% time is the index slew, each output carries
  the index load, and a step's window grows with the slew and the load (30 ns per pF). A cell of two adder cores
  in series (its topology's depth, 2 for CMP42_1) gets 1 ns more in each window. An output that has not
  come within 2% of its rail by the end of its window, an input or output edge that is missing, an ngspice error
  line, a log without ngspice's iteration count, a short or garbled waveform file and a run past 30 minutes each
  fail the run.
- Every input pin is driven from an ideal source. FAS10_1's A, B and CI feed pass gates, so the driver of a pin
  that is held while another switches is in the signal path. Its tables leave that driver's delay out: driven by
  real cells, FAS10_1 is slower than its tables, the more so the weaker the driver and the lighter the load.
- Each input, output and class in which the input moves the output is one timing group and one internal-power
  group, with a `when` that holds in every side state of the class (the state itself where the class has one,
  otherwise the least sum of products), so a block sees FA_1's fast carry state as well as its slow one.
- Internal energy is what VDD alone delivers in the step's window, less leakage and less the load's C V^2 where
  an output rises; where two outputs switch in one step they share it. What the input pins' drivers deliver is
  not in it, and where an input feeds a pass gate that share is real (see the cross-check below). Input capacitance is the charge the input
  source delivers over the swing, at the grid's middle point, rise and fall apart. Leakage is an operating point
  in every input state, counting what every source delivers, the inputs held high too.
- The largest time step is a twentieth of a rough output edge (20 ps plus 8 ns per pF), held to 5 to 40 ps.
  Where the input ramp is more than eight times that edge (slews of 1.263 and 2.5074 ns at light loads, and
  0.3294 ns at 1 fF), a fortieth of the ramp sets the step instead, and those points run with CHGTOL 1e-18 C and
  TRTOL 0.15 so that ngspice's own error control puts its steps on the output's edge. Without the tighter
  control the step skips the edge, because at 1 fF the output's whole charge is under the default CHGTOL of
  1e-14 C (review row 33).

Signoff's `arcs` check re-simulates each delay and slew table at one grid point and at any sharp bend. Pin
capacitance, three leakage states and each pin's rise plus fall energy it holds only within a factor of 1.35,
and energy and leakage are left to the project. `tests/test_crosscheck.py` is our own check of those. It runs a
hand-written deck (`tests/cases/crosscheck/fas10_typ.cir`, `.meas` on the extracted FAS10_1 at the typical corner)
at the grid point of 0.3294 ns and 0.0648 pF, and holds the typical Liberty to it. FAS10_1 is the cell chosen
because its inputs feed pass transistors. A copy of the Liberty with the arc's rise and fall energies swapped
fails the check. The arc is CI to SUM with A and B low, where only SUM switches, so no energy is shared with
COUT. On the typical Liberty committed at 67abcda the check gave:

| figure | Liberty | own deck | ratio | held within |
| --- | --- | --- | --- | --- |
| rise_power, CI to SUM, `!A&!B` (pJ) | 0.031948 | 0.032132 | 1.006 | 10% |
| fall_power (pJ) | 0.018971 | 0.018956 | 0.999 | 10% |
| CI rise_capacitance (pF) | 0.010338 | 0.010325 | 0.999 | 5% |
| CI fall_capacitance (pF) | 0.010049 | 0.009873 | 0.983 | 5% |
| leakage, `!A&!B&!CI` (pW) | 235.108 | 235.108 | 1.000 | 2% |
| leakage, `!A&!B&CI` (pW) | 264.933 | 264.932 | 1.000 | 2% |

The energies are held to 10% because the internal rise energy is what is left of VDD's 0.125 pJ after the
load's 0.093 pJ, so a 1% error in the supply's integral moves it by about 4%. In the same run the CI driver
delivered 6.28 fJ over the rising step, 4.8% of all the energy taken in, and took back 2.35 fJ over the falling
one. Its net 3.93 fJ is about 7.7% of the arc's internal rise plus fall energy, and the Liberty leaves it out.
A and B, held low, deliver nothing. The delay and slew of every table are left to signoff's `arcs`.

`.venv/bin/python3 -m edder verilog` writes `verilog/CELL.v` from the cell's function, with a specify block whose delays
are each arc's typical Liberty figures at the middle of its tables.

`.venv/bin/python3 scripts/step_check.py CELL CORNER` runs a cell's whole grid twice, with the step rule and at a 1 ps largest
step, and compares every delay and slew. A figure fails if it moves by more than 0.5% and more than 1 ps. It
also reads from the 1 ps run how long the outputs take after the ramp to stay within 2% of their rail, against
the time the window leaves them. On commit 18c0ad4, with `--jobs 8`, every figure of XOR2_1 at the typical
corner (400) and of FA_1 at the slow corner (1,800) stayed within the limits. Each row gives the figure that
moved most:

| point | slew ns | load pF | largest step | XOR2_1, typical: worst change | FA_1, slow: worst change | FA_1, slow: settling after the ramp, of the window's |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 0.0186 | 0.001 | 5 ps | 0.32 ps, 1.10% | 0.24 ps, 0.48% | 0.54 of 1.03 ns |
| 1 | 0.0186 | 0.0234 | 10.4 ps | 0.57 ps, 0.43% | 0.66 ps, 0.18% | 1.09 of 1.70 ns |
| 2 | 0.0186 | 0.0648 | 26.9 ps | 1.52 ps, 0.49% | 1.88 ps, 0.25% | 2.12 of 2.94 ns |
| 3 | 0.0186 | 0.18 | 40 ps | 1.92 ps, 0.19% | 0.87 ps, 0.06% | 4.97 of 6.40 ns |
| 4 | 0.0186 | 0.3 | 40 ps | 1.87 ps, 0.11% | 0.90 ps, 0.03% | 7.95 of 10.00 ns |
| 5 | 0.0966 | 0.001 | 5 ps | 0.33 ps, 1.11% | 0.24 ps, 0.47% | 0.50 of 1.03 ns |
| 6 | 0.0966 | 0.0234 | 10.4 ps | 0.15 ps, 0.10% | 0.11 ps, 0.04% | 1.05 of 1.70 ns |
| 7 | 0.0966 | 0.0648 | 26.9 ps | 0.71 ps, 0.21% | 0.76 ps, 0.10% | 2.08 of 2.94 ns |
| 8 | 0.0966 | 0.18 | 40 ps | 1.59 ps, 0.19% | 1.94 ps, 0.12% | 4.94 of 6.40 ns |
| 9 | 0.0966 | 0.3 | 40 ps | 1.61 ps, 0.12% | 1.96 ps, 0.08% | 7.91 of 10.00 ns |
| 10 | 0.3294 | 0.001 | 6.86 ps, ramp | 0.16 ps, 0.42% | 0.30 ps, 0.55% | 0.38 of 1.03 ns |
| 11 | 0.3294 | 0.0234 | 10.4 ps | 0.24 ps, 0.14% | 0.10 ps, 0.04% | 0.93 of 1.70 ns |
| 12 | 0.3294 | 0.0648 | 26.9 ps | 0.49 ps, 0.13% | 0.51 ps, 0.05% | 1.96 of 2.94 ns |
| 13 | 0.3294 | 0.18 | 40 ps | 0.70 ps, 0.07% | 1.03 ps, 0.05% | 4.82 of 6.40 ns |
| 14 | 0.3294 | 0.3 | 40 ps | 0.66 ps, 0.04% | 1.01 ps, 0.04% | 7.79 of 10.00 ns |
| 15 | 1.263 | 0.001 | 26.3 ps, ramp | 0.31 ps, 0.46% | 0.64 ps, 0.78% | 0.00 of 1.03 ns |
| 16 | 1.263 | 0.0234 | 26.3 ps, ramp | 0.71 ps, 0.20% | 0.61 ps, 0.20% | 0.42 of 1.70 ns |
| 17 | 1.263 | 0.0648 | 26.9 ps | 0.68 ps, 0.13% | 0.29 ps, 0.04% | 1.45 of 2.94 ns |
| 18 | 1.263 | 0.18 | 40 ps | 0.70 ps, 0.07% | 0.80 ps, 0.04% | 4.31 of 6.40 ns |
| 19 | 1.263 | 0.3 | 40 ps | 0.45 ps, 0.02% | 0.76 ps, 0.02% | 7.29 of 10.00 ns |
| 20 | 2.5074 | 0.001 | 52.2 ps, ramp | 0.36 ps, 0.39% | 0.71 ps, 0.72% | 0.00 of 1.03 ns |
| 21 | 2.5074 | 0.0234 | 52.2 ps, ramp | 0.56 ps, 0.28% | 1.03 ps, 0.36% | 0.00 of 1.70 ns |
| 22 | 2.5074 | 0.0648 | 26.9 ps | 0.41 ps, 0.09% | 0.32 ps, 0.04% | 0.63 of 2.94 ns |
| 23 | 2.5074 | 0.18 | 40 ps | 0.64 ps, 0.05% | 0.57 ps, 0.02% | 3.49 of 6.40 ns |
| 24 | 2.5074 | 0.3 | 40 ps | 0.27 ps, 0.02% | 0.60 ps, 0.02% | 6.47 of 10.00 ns |

Each window leaves the outputs 1 ns plus 30 ns per pF after the ramp. FA_1 at the slow corner is the slowest
case so far, and it used up to 79% of that time (7.95 of 10 ns at 0.3 pF). A trial with 0.6 ns in place of the
1 ns moved FA_1's delays at 1 fF by up to 1.7 ps, because nodes inside the cell had not settled when the next
step began. That trial was a run in a scratch harness, which is not kept. The windows were therefore left as
they were.

### The walk's order

A floating stack node keeps the charge that the transition before left on it, so one transition measured after
two different predecessors gives two figures. `.venv/bin/python3 scripts/walk_order.py CELL CORNER` runs the
middle grid point (0.3294 ns, 0.0648 pF) twice, over today's walk and over another closed walk of the same
transitions in which every transition follows another one (found by a seeded search of at most 5,000 tries;
for two inputs no such walk exists, and at most 4 of the 8 transitions can change their predecessor). It
prints the largest change of each arc between those two walks, at that point. Each transition is measured after
one other predecessor only, so a change here is not a bound: the spread over every predecessor that can come
before a transition is at least as wide, and no script here measures it. On the work tree of this repair the
largest changes at the middle point were:

| cell and corner | largest delay change | arc | arcs past 0.5% and 1 ps | largest slew change |
| --- | --- | --- | --- | --- |
| FA_1, typical | 5.67 ps, 0.94% | A to COUT, B&!CI | 4 of 18 | 1.03 ps |
| FA_1, slow | 9.90 ps, 0.94% | A to SUM, B&!CI | 4 of 18 | 1.39 ps |
| FA_1, fast | 3.52 ps, 0.96% | B to SUM, A&CI | 4 of 18 | 1.05 ps |
| FAS10_1, typical | 12.63 ps, 1.65% | B to SUM, A&!CI | 5 of 18 | 0.21 ps |
| XOR2_1, typical (4 of 8 predecessors changed) | 0.66 ps, 0.14% | B to Y, A | 0 of 4 | |
| CMP42_1, typical (160-transition walk, commit d88a1d8) | 15.81 ps, 1.83% | X1 to SUM, !CI&X2&X3&X4 | 30 of 144 | 1.02 ps |

Run at a 1 ps largest step, both walks of FA_1 and FAS10_1 gave the same differences within 0.1 ps, so these
are charge, not the step. They are larger than the step check's own limits, and `make lib` measures each arc
after one predecessor only, so the Liberty carries them. At the grid's edge points (0.001 pF with the fastest
or the slowest slew) the transition before an arc moves some delays and slews past the specification's 5% or
2 ps, so the Liberty misses the specification there: FAS10_1 at the typical and slow corners, FA_1 and XNOR2_1
at the slow corner. `library:view:liberty` in `signoff/pending` holds both: the characteriser does not settle
the stack nodes before a measured transition.

### Classes on a compressor

The four drawn cells give one state a class, so the class rule is tested on a 4:2 compressor made of two
extracted FA_1 (`tests/cases/classes/cmp42_proxy.cir`, 56 devices): X1, X2 and X3 into the first adder, its SUM as
S1 into the second with X4 and CI. From the operating points at the typical corner the rule finds 16 classes
for each of X1 to X3 and 4 for each of X4 and CI (one for each value of S1 and the other of the two), so a grid
point walks 112 transitions instead of 160, with no move that measures nothing. `tests/test_classes.py` runs
the full 160-transition walk at the middle point and holds every member of each class to the transition that
its class measures, in the same run, within 2% or 3 ps. In a run of `pytest -s tests/test_classes.py` on the
work tree of this repair, the widest spread was 3.19 ps of 572.0 ps (0.56%), SUM's
delay for a rising CI with X1 X2 X3 X4 = 0110. A copy of the classes with X4's two classes at CI low merged
across S1 fails the test.

### Cost

Characterisation is costed by count as well as by time, because CPU seconds on these machines spread by up to
1.6 times between two runs with the same Newton iterations. Each job reads ngspice's own iteration tally, and
`make lib` prints, for every cell and corner, the Newton iterations and the device evaluations (iterations
times the MOS devices of the netlist), beside ngspice's CPU seconds. `make bench-speed` prints the same count
for each cell and corner, one job at a time. The counts are the same from run to run and machine to machine.
In the clean-clone CI of commit 9723834 on two cores (below) they were:

| cell | devices | steps a point | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C | ngspice CPU, three corners |
| --- | --- | --- | --- | --- | --- | --- |
| XOR2_1 | 10 | 8 | 1,154,470 | 1,168,600 | 1,154,970 | 43.5 s |
| XNOR2_1 | 10 | 8 | 1,141,600 | 1,156,970 | 1,139,750 | 38.1 s |
| FA_1 | 28 | 24 | 9,968,672 | 9,971,836 | 10,075,324 | 336.8 s |
| FAS10_1 | 26 | 24 | 9,486,022 | 9,507,264 | 9,482,694 | 314.2 s |

That is 65,408,172 device evaluations in all, the same count as a run on eight cores of the work tree, and
the stage took 757 CPU s, or 11.6 us an evaluation. About 91% of ngspice's time goes to loading the PSP
devices, so the count follows the cost closely. The jobs also pay ngspice's start of about 0.3 s each.

The compressor proxy at the same points of the typical corner, over its 112-transition class walk, costs 10.2,
9.8 and 9.5 times FA_1 at the grid's first, middle and last points (3,699,752 against 361,200 device
evaluations at 0.0186 ns and 1 fF). Its whole grid at the typical corner took 104,252,008 device evaluations,
and 104,888,280 at the fast corner (`scripts/window_cut.py --proxy CORNER` on the work tree of e0f7b54). At the
slow corner today's windows are too short for it: at 0.0966 ns and 1 fF, SUM ends the 25th step (X2 rising) at
1.041 V, outside 2% of its rail, because the second adder needs 1.04 to 1.08 ns after the ramp against the
1.03 ns the window leaves. The compressor's issue must lengthen that window.

### Windows sized by the settling each cell needs

`.venv/bin/python3 scripts/window_cut.py CELL CORNER` (or `--proxy CORNER`) measures the next cut without
building it. It runs the grid over the class walk with today's windows, and again with each load's window sized
by the longest settling seen at that load over the five slews, of the outputs (within 2% of their rail) and of
every inner net (within 2% of VDD of its final level), times 1.5 and rounded up to 10 ps, at least 0.2 ns and
never longer than today's. The cut holds only where every delay and slew stays within the step check's limits
of today's run, and the walk-order spread at the middle point, over three input orders, does not grow past the
same limits. On the work tree of e0f7b54:

| cell and corner | device evaluations, today | cut | saving | worst figure change | walk-order spread, today and cut | holds |
| --- | --- | --- | --- | --- | --- | --- |
| FA_1, typical | 9,948,484 | 9,088,352 | 8.6% | 2.41 ps, 0.16% | 5.80 and 5.74 ps | yes |
| FA_1, slow | 9,952,320 | 9,952,320 | none | none | 10.62 and 10.62 ps | yes, nothing cut |
| FA_1, fast | 10,058,580 | 8,461,376 | 15.9% | 0.65 ps, 0.20% | 3.55 and 3.52 ps | yes |
| proxy, typical | 104,252,008 | 98,978,656 | 5.1% | 1.70 ps, 0.11% | 12.21 and 12.34 ps | yes |
| proxy, slow | | | | | | no run: today's window fails |
| proxy, fast | 104,888,280 | 93,026,024 | 11.3% | 0.64 ps, 0.15% | 7.26 and 7.26 ps | yes |

A margin of 1.25 in place of 1.5 saved 21.7% at FA_1's fast corner but moved a delay at the typical corner by
10.74 ps (0.69%), and a margin of 1 left SUM at 1.175 V at the end of a step, so 1.5 is about the least margin
that holds. The saving is small for three reasons. At 1 fF the stack nodes need 0.58 to 0.84 ns, so 1.5 times
that reaches today's window. At the slow corner every load needs its whole window. Where a window is cut by
about a third (FA_1 at the fast corner, heavy loads), the tail it removes ran at the largest step, so the
evaluations fall by a sixth. The cut was therefore not built: it would save about 6% of the ten cells'
characterisation, none at the slow corner, where the compressor needs a longer window instead. The walk-order
spread is not a window effect either. At 125 C floating stack nodes were still drifting by more than 2% of VDD
3.9 ns into a 6 ns window.

### CMP42_1's characterisation

The two-FA_1 proxy found today's windows too short at the slow corner (SUM ends a step at 1.041 V at 0.0966 ns
and 1 fF, where the second core needs 1.04 to 1.08 ns after the ramp against 1.03 ns). CMP42_1 therefore gets
1 ns more in every window. Only the fixed part grows, because the load hangs on the last core's output inverter
alone. On the proxy at the slow corner over the whole grid, this rule and one that also doubles the 30 ns/pF agree
on all 1,800 figures within 0.5% or 1 ps (largest difference 10.06 ps, 0.38%), and the built rule costs 20% fewer
device evaluations (121,688,784 against 152,118,848). The outputs then use at most 77% of a window (FA_1 uses
79% of its own). Against a 1 ps largest step at the slow corner's middle point, CMP42_1's 432 figures move by
1.64 ps (0.10%) at most, within the step check's limits, and its outputs settle 2.48 ns after the ramp of the
3.94 ns they have.

Characterisation of the three corners on two cores (`taskset -c 0,1`, a two-worker pool as `make lib` runs
it, on the work tree of a1db946 with other jobs on the remaining cores):

| cell | Newton iterations | device evaluations | ngspice CPU | wall |
| --- | --- | --- | --- | --- |
| FA_1 | 1,071,994 | 30,015,832 | 345 s | 193 s |
| CMP42_1 | 6,593,091 | 369,213,096 | 3,480 s | 1,784 s |

A compressor costs 12.3 times FA_1: twice the devices, 4.67 times the transitions (112 against 24), and 1.32
times the iterations a transition (785 against 596) for its longer windows. The extra nanosecond alone costs
16.7% at the typical corner (on the proxy). The 1 fF and 23.4 fF loads take 54% of the iterations, because
their largest steps (5 and 10.4 ps) hold over their whole windows, and 52% of the time points at the typical
corner (38% at the slow) come after every output is already within 2% of its rail.

### The specification bench on a compressor

`.venv/bin/python3 scripts/bench_cost.py` builds the specification's pattern transient (every ordered pair of
input vectors, 2.5 ns each, inputs through `sg13g2_inv_1`, 20 fF loads, 100 ps largest step, -40 C) for a cell
given by its netlist, runs it whole or cut into segments side by side, and checks every output at each
vector's end. On the work tree of e0f7b54 at the typical corner:

| run | vectors | Newton iterations | device evaluations | CPU | wall |
| --- | --- | --- | --- | --- | --- |
| FA_1, 56 pairs | 57 | 6,283 | 175,924 | 2.5 s | 2.5 s |
| proxy, 992 pairs, whole | 993 | 117,094 | 6,557,264 | 70.5 s | 70.6 s |
| proxy, 992 pairs in four segments | 996 | 118,078 | 6,612,368 | 74.3 s | 27.7 s |

So a compressor's bench costs about 75 CPU s a corner, 225 s over the three, far less than the 990 s a corner
that the plan's review feared. Four segments cost 0.8% more and cut the wall time by 2.7 times.

### The whole CI and the ten cells

Two-core runs of the whole CI (clean clone, empty HOME, `taskset -c 0,1` or `2,3`, nothing else on those two
cores), each green, wall and CPU time of each stage:

| stage | d88a1d8, five cells, reference 7 s | 2ac8a51, CMP42_1 in the block, reference 8 s | 247f6e9, pytest beside the block, reference 8 s | fba5f4e, the same, quiet machine, reference 6 s |
| --- | --- | --- | --- | --- |
| setup | 45 s, 45 s | 50 s, 48 s | 42 s, 42 s | 34 s, 33 s |
| cells | 20 s, 31 s | 34 s, 52 s | 29 s, 45 s | 19 s, 29 s |
| characterise (434.6 million device evaluations) | 2,004 s, 3,995 s | 2,137 s, 4,257 s | 2,267 s, 4,514 s | 1,713 s, 3,413 s |
| pin access | 27 s, 51 s | 25 s, 49 s | 29 s, 56 s | 24 s, 45 s |
| pytest | 182 s, 196 s | 217 s, 233 s | 285 s, 255 s, beside the block | 260 s, 223 s, beside the block |
| the block | 119 s, 154 s | 217 s, 318 s | 319 s, 347 s, beside pytest | 284 s, 318 s, beside pytest |
| the cells' sign-off | 861 s, 1,541 s | 934 s, 1,674 s | 1,049 s, 1,876 s | 802 s, 1,445 s |
| the block's sign-off | 90 s, 169 s | 126 s, 236 s | 120 s, 224 s | 92 s, 175 s |
| whole CI | 3,356 s (6,139 CPU s) | 3,751 s | 3,864 s (7,319 CPU s) | 3,000 s (5,648 CPU s) |

The second and third runs shared the machine with other work on its other six cores, and ngspice took 9.6 and
10.2 us a device evaluation there, against 9.19 us in the first and 7.70 us in the last, which ran alone on the
machine. Work on the other cores slowed the same count by a third. CMP42_1 in the block costs the
block stage about 200 CPU s, most of it in OpenROAD's pin access, which runs before global routing and again
before detailed routing: 53 s and 51 s wall on the block with eight CMP42_1, 23 s on the same flow with none.
Running pytest beside the block took 115 s off the wall time. With other work on the machine the whole CI ran 4
to 7% over the 60 minutes it is held to. Alone on the machine it took 50 minutes, and 5,648 CPU s against the
plan's 5,400.

CMP42_1 alone is 369.2 million of the device evaluations (85%). In the cells' sign-off its arcs, logic and
specification bench take most of the 1,214 CPU s that the stage grew by since the four-cell run of 9723834.
Its specification bench, run on its own on two cores over the same extracted netlist and headers as that CI
(`/tmp` harness around `benches/spec_bench.py`, four segments), took 41.4, 44.7 and 47.3 s wall and 81.8, 88.0
and 93.9 s CPU at the typical, slow and fast corners. The whole walk in one run took 63.9 s wall and 85.7 s CPU
at the typical corner, with the same swing and a restore margin 30 uV apart.

The ten cells of the first release, projected stage by stage against the plan's 5,400 CPU s for the whole CI.
Characterisation is projected in device evaluations at this run's 9.19 us each. Cells not drawn yet are taken as
the nearest drawn cell (FA9_1 and FAMB_1 as FAS10_1, FA_2 as FA_1, HA_1 as 1.6 times XOR2_1, CMP42_2 as
CMP42_1):

| stage | five cells, measured | ten cells, projected | how |
| --- | --- | --- | --- |
| setup and reference | 54 s | 54 s | the same |
| cells | 31 s | 64 s | by devices, 130 to about 267 |
| characterise | 3,995 s (434.6 million evaluations) | 8,240 s (896 million) | by evaluations; the two compressors are 738 million |
| pin access | 51 s | 108 s | by signal pins, 24 to 51 |
| pytest | 196 s | 220 s | the tests grow little with the cells |
| the block | 154 s | 200 s | compressors placed |
| the cells' sign-off | 1,541 s | 3,050 s | CMP42_2 as CMP42_1 (1,214 s), the single-height cells as the four drawn ones (about 80 s each) |
| the block's sign-off | 169 s | 250 s | a few more cells |
| whole CI | 6,139 s | about 12,200 s | |

The five cells already take 6,139 CPU s, 1.14 times the plan's 5,400, and the ten would take about 12,200 s,
2.3 times. On two cores that is about 102 minutes, past the 60 minutes CI is held to. The time goes into the
compressors: each costs 12.3 times FA_1 in characterisation (twice the devices, 4.67 times the transitions and
1.32 times the iterations a transition for its longer windows), and CMP42_1 alone is 1,476 of the 2,444 items that
signoff's arcs check re-simulates (report.json of that CI). Neither a tolerance, a side state nor a grid point has been given up. The cut with the
most in it is to characterise a compressor from its two restored cores, which the classes show are joined only
through S1: each core as a full adder with S1's load, the arcs through S1 composed. It needs its own accuracy
check against the flat cell before it is built. Characterising only the cells whose netlist changed would
also fit, but CI rebuilds and characterises every cell.

## The test block

`rtl/mult8.v` is an 8x8 unsigned multiplier with registered operands, product and even parity, one clock and
an active-low asynchronous reset. Its core, `rtl/mult8_tree.v`, is written by `rtl/gen_mult8_tree.py` (a pytest
holds the two equal). The partial products come from kit AND gates. Wallace stages then reduce them with
CMP42_1 where a column holds five bits or more at a stage's start, full adders three bits at a time and a half
adder (XOR2_1 and AND) for a last pair, until every column holds two bits. With compressors from four bits the
routed block had 0.85 ns less slack (`reports/mult8.md`). A ripple adder of FA_1 and half
adders gives the product, and a tree of XNOR2_1 its even parity. The generator estimates every net's arrival
from a fixed table of each cell's arc delays. It feeds a compressor's late inputs (X4 and CI) the latest bits,
builds the parity tree from the two earliest signals up so that the latest product bits enter near its root,
and makes a full adder FAS10_1 only where the estimate leaves 1.0 ns of slack after the swap. Before it
writes, it evaluates the tree on all 65,536 operand pairs at once and checks that no cell reads a constant or
drives a net that nothing reads. The tree holds 8 CMP42_1, 18 FA_1, 13 FAS10_1, 16 XOR2_1, 15 XNOR2_1 and 79
AND.

`tb/mult8_tb.sv` is a Verilator bench over all 65,536 operand pairs, with a reset in the middle of the stream,
a cycle model of both register stages and a watchdog; it ends BENCH PASS. `design.json` names the design for
signoff, and `signoff/mult8.toml` adds the synthesised netlist, our cells' Verilog models and our Liberty beside
the kit's at each corner. `make block-synth` synthesises with Yosys on the kit's typical Liberty and ours
(`flow/mult8/synth.py`). `make block` places and routes the netlist with ORFS (`flow/mult8/config.mk`, work
folder `build/block`): a core whose origin lies on the cells' track grid, tracks of our own (0.48 um across,
0.42 um up on Metal1 to Metal5), the kit's fill cells and no decap cells, the slow and fast corners with our
Liberty beside the kit's, and the SDC read again after clock tree synthesis (`flow/mult8/post_cts.tcl`), so that
its port budgets count from the tree's mean arrival. CMP42_1's LEF brings its own site, `DoubleHeightSite`, and
`ADDITIONAL_SITES` names it: OpenROAD builds rows of it beside the kit's `CoreSite` rows, which stay, so every
Metal1 followpin keeps its net over both kinds of row. The eight CMP42_1 land five in R0 and three in MX rows.
`signoff run signoff/mult8.toml` ends SIGNOFF PASS on the block, and its figures are recorded in
`runs/signoff.csv`, which CI holds the block to within 2%. signoff/edder.toml's `routed` check takes the same
block and passes with every row cell in it.

The clock tree holds the Liberty's fanout limit of 8 for any block that the floorplan of
`flow/mult8/common.mk` holds: clusters of 8 sinks, a buffer at every branch of the H-tree, and buffers of
`buf_2` and `buf_4`. `make cts-probe` (outside CI) takes a block of 82 flip-flops (`tests/cases/cts82/`) as
far as clock tree synthesis and reads every clock net's fanout (`scripts/clock_fanout.py`): 6 at most, where the
previous settings had a root that drove 16 leaves.

Three more runs sit outside CI:

| target | what | flow files |
| --- | --- | --- |
| `make block-kit` | the same registers with the product written as `*` on kit gates alone | `flow/mult8/config_kit.mk`, `signoff/mult8_kit.toml` |
| `make block-fa` | that RTL through the library's techmap, so the full adders Yosys finds are FA_1 | `flow/mult8/config_fa.mk`, `signoff/mult8_fa.toml` |
| `make block-stripe` | the multiplier with one CMP42_1 fixed under a TopMetal1 VDD stripe, so that the PDN's via stack meets its middle rail, through routing and signoff's DRC and LVS | `flow/mult8/config_stripe.mk`, `flow/mult8/stripe_cmp42.tcl`, `signoff/mult8_stripe.toml` |

The techmap ships in `techmap/`: `fa_map.v` maps every `$fa` cell that Yosys's `extract_fa` finds onto FA_1,
and `synth_fa.tcl` is a short synthesis script around it for any design (`yosys -c techmap/synth_fa.tcl`, with
TOP, FILES, KIT_LIB, EDDER_LIB and OUT in the environment). Half adders stay on kit gates until HA_1 exists. A
product or a sum of three operands becomes carry-save rows where `extract_fa` finds many full adders (41 in
the multiplier written as `*`). A sum of two operands becomes a Brent-Kung carry, where it finds few (4 for 8
bits).

At commit 6619134 `make block-stripe` fixed u_tree.u_cmp0 at (65.76, 64.26) um in R0, under the VDD stripe
at x = 69.5 to 71.7 um, with five VDD vias of the stack on its middle rail at y = 68.04 um, and signoff's `drc`
and `lvs` passed on the routed block. `reports/mult8.md` compares the blocks and reads their worst paths.

## How a cell is drawn

Devices sit in columns on one PMOS row and one NMOS row, in the order the table gives, sharing diffusion where
neighbours share a net. NMOS devices hang from the VSS side and PMOS devices from the VDD side, so the levels next
to the channel stay free for wiring. Gate contacts sit in the channel, on the Metal1 tracks. In a small cell their
pads may hang left or right of the poly line. In a wide one each of the longest gate nets gets a channel level of
its own (1.26, 1.68, 2.10 um, and 2.52 um where a column's devices leave room), and the pads of other nets keep off
a level that a long net runs along at their column. Where one net has contacts in both rows of a gap it climbs through the channel there, and that gap is
widened to clear a Via1 beside it. The router works by negotiation: every net is routed on a grid of columns and
levels, then ripped up and routed again pass by pass, with clashes and places that stay in conflict growing
dearer, until no two nets clash. Metal2 costs ten times Metal1 and a Via1 twenty tracks, so it is used only where
Metal1 cannot close a net. An input or output net never climbs to Metal2, so every signal pin is one Metal1 shape,
as in the kit's cells. The pins come last: each gets two Via1 landings on 0.42 um tracks, at x
on the 0.48 um Metal2 grid (on two different Metal2 tracks where the cell leaves room), where the Metal2 track is
clear up or down to the cell's edge, or at least for one Metal1 pitch. The grids repeat under every flip, because the cell width is a whole number
of sites and the row height is nine Metal1 pitches, so the landings serve R0, MX, MY and R180 alike.

A column whose PMOS and NMOS have different gate nets (a transmission gate's, for one) is split: its poly is cut
in the channel and each half gets its own contact, the NMOS one below the PMOS one and at least 0.84 um under it
(two tracks, so that the two poly pads keep Gat.b). A table row may name gate nets under `bars`: the halves of
such a net in a run of two or more adjacent split columns are then joined by a horizontal poly bar across the
channel, between the other net's contacts, and only the two end halves keep a contact. The bar crosses under the
Metal1 that joins a shared diffusion in both rows, where Metal1 alone could not pass. FAS10_1 uses both;
`tests/test_split.py` checks where the contacts and the bar go, on a copy of its row; signoff's DRC and
LVS judge the poly they draw. In such a cell
the inputs reach diffusion in both rows and stand as Metal1 walls across the channel, so an inner net pays four
times more to clash with an input or output net. Where the same clashes stay for three passes, each clashing
net looks for a way that clashes with nothing. Where a settled routing leaves a pin without two landings, the
pins keep their Metal1, get landings above and below the diffusion rows first, and only the inner nets that
then break a rule, or clash, are routed again (review row 25).

A double-height cell (`height = 2`, so far CMP42_1) is two such rows. The table row gives the lower row's
orders under `p_order` and `n_order` and the upper row's under `upper_p_order` and `upper_n_order`. Each row is
placed and routed as a cell of its own, then the upper one is mirrored onto the lower, so the rails run VSS,
VDD, VSS over 7.56 um and one NWell straddles the middle rail, as in the kit's fill cell turned over. A net
between the rows (CMP42_1's S1) has an entry `^S1` in all four orders. That entry is a column with no device,
where the net gets a gate contact in each row's channel and a poly line from it to the middle rail, so the two
lines meet under the rail. The n-tap strip is cut there (Gat.d clear of the poly), and a piece of it too short
for a contact of its own is left out. The rail stays whole, because in a block the PDN's Metal1 followpin covers
the rail and would short a Metal1 crossing, and its via stacks put Metal2 pads on the followpins that the detailed
placer does not see. For the same reason the generator stops on any Metal1 of another net inside a rail's band
and on any signal Metal2 within 0.43 um of a rail's centre, in every cell (`edder.layout.check_rails`,
`tests/test_double_height.py`). Both rows of CMP42_1 end in the crossing column, beside the output inverter of
S1 in the lower row and of SUM in the upper one. The crossing stands 0.68 um from that inverter's poly, so that
SUM can climb across the channel between the two contacts. The routing record lists the lower row's contacts
before the upper row's. The LEF defines the site `DoubleHeightSite` (0.48 by 7.56 um, CLASS CORE, SYMMETRY Y)
and the cell uses it.

`make pin-access` (`pin_access/run.py`) checks that with OpenROAD. It places each cell between two
`sg13g2_fill_2` on the block's tracks (Metal2 pitch across, Metal1 pitch up, read from the kit's technology
LEF), in each of the four orientations, connects one pin at a time and runs OpenROAD's pin access. The access
points of a pin are OpenROAD's count of valid via and planar points for it, and a router error on the pin (no
access point, DRT-0073, or no access pattern, DRT-0085) counts as none. A pin with fewer than two, a log without
the statistics block, an unparsed statistics line, a crash or a run past 600 s fails, and so does a cell of the
topology table that has no LEF in `build/lef/`. A cell whose LEF names its own site stands on a row of that site,
with a pair of fill cells on a kit row beside each 3.78 um of its height, turned so that their rails meet the
cell's. OpenROAD's `check_placement` runs first, so a cell that is not on a row of its own site fails. A LEF whose
site is missing, garbled, or of another height than its cell stops the run with one line.

The NWell is drawn to the kit's fill cell, read from the kit's GDS by `edder.kit.fill_nwell()`: from y = 1.75 um
to 4.17 um, 0.24 um past each side (its value at commit 67abcda). Our cells therefore meet the kit's logic and fill cells flush, and the abutment check names
`sg13g2_fill_1` and `sg13g2_fill_2` beside `sg13g2_nand2_1` and `sg13g2_dfrbpq_1`.

The LEF abstract carries antenna data as the kit's does. Every input pin has `ANTENNAMODEL OXIDE1` and its
`ANTENNAGATEAREA` (W times L of every gate on the pin's net, from the topology). Every output, and every input
that reaches a source or drain (FAS10_1's A, B and CI), has its `ANTENNADIFFAREA`, taken from the drawn Activ.
The Activ is cut at the gates and each piece goes to the net whose Metal1 covers its contacts.
`tests/test_lef.py` holds one pin of each kind to a hand sum of its devices.

Every spacing, width and enclosure comes from `rules/sg13g2.toml`, which `tests/test_rules.py` holds equal to
the kit's KLayout deck. The rules that the generator reads are listed in `edder/rules.py`; a table that lacks
one stops `.venv/bin/python3 -m edder cells` and `.venv/bin/python3 -m edder.rules` with a line that names the rule. Layer numbers come from the kit's layer properties, the site from its LEF. A device
narrower than its contacts need is floored to the contact's width (`narrow = "floor"` in the table).

## Layout of the repository

| path | what |
| --- | --- |
| `cells/topologies.toml` | the topology table |
| `cells/routing.toml` | the recorded routing choice of each cell, generated by `--search` |
| `benches/` | the specification bench, its measurement code and its walks over every ordered pair of input vectors (`walks.py`) |
| `pin_access/` | the pin-access run (OpenROAD) |
| `rules/sg13g2.toml` | kit rule values the layout uses |
| `edder/` | the generator (`.venv/bin/python3 -m edder cells`), the characteriser (`lib`, with its side-state classes in `classes.py`), the Verilog writer (`verilog`) and the switch-level evaluation of a cell's transistors (`switchlevel.py`: each node's level in every state, fights called by drive, the restore nodes) |
| `cdl/`, `lef/`, `lib/`, `verilog/` | committed views, generated |
| `rtl/`, `tb/`, `design.json` | the multiplier, its tree's generator and its bench |
| `flow/mult8/` | the multiplier's synthesis script and ORFS configurations |
| `techmap/` | the Yosys techmap of full adders onto FA_1 and its synthesis script |
| `scripts/` | stage timing (`timed`), `make bench-speed`, the time step check (`step_check.py`), the walk-order spread (`walk_order.py`), the window cut (`window_cut.py`), the specification bench's cost (`bench_cost.py`), the compressor proxy's loader (`proxy_cell.py`), the followpin probe of a floorplan (`followpin_probe.py`) and the clock tree's fanout probe (`clock_fanout.py`) |
| `study/`, `reports/` | schematic studies and their short reports |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | pytest; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `doc/design_review.rst` | the project's design review table: each finding, its fix and the test or run that covers it |
