Design review
=============

This table is our record of the review findings against the Edder design. Each
row gives the case that fails, its severity, the fix we took or the reason we
took none, and the test or run that covers it. Severity is judged by what would
ship wrong if the fix were missed. High means a cell or view that is wrong in a
block, medium a figure that is wrong or goes unchecked, and low a cost in
schedule or CI time. Where the covering test or run is not built yet, the row
names the ``signoff/pending`` entry that stands for it until then.

First review
------------

Rows 1 to 10 come from the first design review, which read the requirements
and the design for ordinary operation, for limits and errors, and for budgets.
The figures in the failing cases of rows 3, 4 and 7 are estimates and
arithmetic made for the review, not runs. The runs behind the counts of row 1
and the settling times of row 6 are not recorded.

.. list-table::
   :header-rows: 1
   :widths: 3 17 25 7 25 23

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The paper's S10T does not restore at 1.2 V.
     - Paper sizing over the 57-vector walk gives 4 wrong vectors at tt 27 C and 29 at ss -40 C 1.08 V, with 2 fF loads.
     - high
     - Every pass-transistor cell restores its steering node and outputs inside. The paper-exact core stays a study variant.
     - On the schematic, with 20 fF loads, the full adder study (``python3 study/fa/run.py`` at commit 18f96de) finds 7 wrong vectors for the paper-exact S10T at tt 27 C and 27 at ss -40 C 1.08 V, 8 for the restored S10T at ss -40 C 1.08 V, and none for the transmission-gate S10T at any of its six points. FAS10_1 is drawn in that last topology. As ``signoff extract`` writes it, none of its 57 vectors is wrong at tt 27 C or at ss -40 C 1.08 V (``python3 study/fa/extracted.py`` at commit a72a8fe, in reports/fa_extracted.md). Signoff ``spec`` meets both of its rows at every corner, with a least restore margin of 0.530 V (``signoff run signoff/edder.toml`` at commit a72a8fe). ``study:sizing`` stands for the sizing on the extracted cell
   * - 2
     - The LEF left inner Metal2 without OBS.
     - A cell with inner Metal2 gets OBS on Metal1 only, so signoff ``lef`` fails and the router can cross it.
     - high
     - OBS over every routing and cut layer the cell draws, and no inner Metal2 on a track a pin needs.
     - Signoff ``lef``. The project's own copy of that check (``tests/test_views.py``) was removed, because signoff makes it.
   * - 3
     - Characterisation ran outside CI, and its run count did not fit.
     - One ``when`` per side state on 7 x 7 grids needs about 52,000 transients (22 core-hours).
     - medium
     - Characterisation in CI on a 5 x 5 grid, one transient per grid point walking every single-input transition, and ``rebuilt`` on lib/. The grid points of each cell and corner run in jobs of one point or a few, one ngspice process and one thread each, in one pool over the cores, with the leakage of each cell and corner as a job of its own.
     - Built (``edder/characterise.py``, ``make lib``, CI's characterise stage). Signoff ``arcs`` and ``rebuilt``; the stage times and ``make bench-speed`` are in the README
   * - 4
     - CI went over its 60-minute budget on 2 cores.
     - Bench at 8 loads, spec rows, arcs and two block flows tally about 215 core-minutes against 120.
     - low
     - CI runs the bench at 20 fF only. The load and PVT sweeps and the kit-only block run outside CI.
     - Stage times from ``.ci/run``. The README gives those of the whole CI of commit b9d1a48 on a clean clone on two cores, 1,028 s wall and 1,775 s CPU in all. The ``mult8:*`` rows left pending with commit e41ded4, when the block was placed, routed and signed off whole in CI, and the ``edder:spec`` rows of the cells not drawn yet remain
   * - 5
     - FA_1's locked restore figure had no nodes to measure.
     - The mirror adder has no pass-transistor node, so ``fa_1.restore_margin_v`` crashes or passes vacuously.
     - medium
     - Restore nodes per cell in the topology table (carry-bar and sum-bar for FA_1). An empty list is an error.
     - ``tests/test_topology.py`` for the table, where an empty list fails. FA_1 is built (commit 7a08b32), and its specification bench measures the carry-bar and sum-bar nodes (con and sn). Signoff ``spec`` met FA_1_restore_m40C at every corner at commit 8aa46e2, and no pending row has stood for it since. FA_1's least margin is 0.533 V in the whole ``signoff run signoff/edder.toml`` of CI on commit b9d1a48 (its report.json, as the README gives it).
   * - 6
     - Heavy loads do not settle within a 2.5 ns vector.
     - A paper-sized buffer into 500 fF takes about 6 ns (tt) to 9 ns (ss) to reach 50%.
     - medium
     - An unsettled output fails the measurement, and the sweep takes longer vectors at that load and reports the frequency.
     - ``study:loads`` and the ``edder:spec`` rows of each cell
   * - 7
     - Area bars sat below the kit's own cell widths.
     - XOR2_1 at the kit's 8 sites is 14.5152 um², over a 14.515 bar. HA_1's bar left 10 sites for at least 8 columns.
     - low
     - Bars in whole sites plus 0.001 um² of rounding. XOR and HA_1 bars at the kit's size, FAS10_1 and FA9_1 at 22 sites.
     - Signoff ``goals`` for XOR2_1.area_um2 and XNOR2_1.area_um2, and the ``edder:goals`` row of each cell not drawn yet for the rest
   * - 8
     - A central cell that misses a cold row would hold back the second group for good.
     - FAS10_1 fails the locked ss -40 C 1.08 V rows, and a gate of "every check first" never opens.
     - low
     - The gate is the drawn, extracted and view checks plus routing. A miss goes on pending with its margin, and blocks release.
     - ``signoff/pending``, where ``edder:spec:FAS10_1_*`` stood until the margin was measured. It left with commit a72a8fe, once FAS10_1 met both of its rows at every corner (row 1)
   * - 9
     - The XNOR-cut fault would crash the Table I test.
     - The cut fails LVS, so extraction can lose the steering node's name or float a gate.
     - medium
     - The fault is registered to fail ``lvs``, and the Table I test reports a missing node apart from a wrong row. The same patch is registered a second time, as ``fas10_xnor_cut_table1``, to fail the spec row ``FAS10_1_table1``.
     - ``tests/test_table_one.py`` reports a cut steering node as missing on a schematic case, and it passes all eight rows on the extracted FAS10_1 (``python3 -m pytest tests/test_table_one.py`` at commit a72a8fe). The fault ``fas10_xnor_cut`` is a patch that drops the Metal1 of x, and it fails signoff ``lvs``. On that faulty copy ``signoff extract`` writes no netlist, because the layout does not match, so Table I also runs as signoff's command bench ``fas10_1_table1`` on the netlist that signoff simulates. On the drawn cell all eight rows are right at the three corners (spec row ``FAS10_1_table1``). The fault ``fas10_xnor_cut_table1`` turns that row's figure to 0, with all eight rows reported missing and none as a crash. Both results come from ``signoff run signoff/edder.toml`` at commit 101aca8
   * - 10
     - Issues were too large, and sizing came after characterisation.
     - Step 1 held seven pieces of work, and sizing after characterisation means characterising twice.
     - low
     - Issues of about three hours, with sizing on the schematic before characterisation.
     - The order of the commits, in which the full adder study's sizing sweep on the schematic (commit 2d5960e) comes before characterisation (commit be1fd46), and ``study:sizing``

Second review
-------------

Rows 11 to 14 come from an outside reading of the design and the specification.
The cases were found by reading, and nothing was simulated for them when they
were filed, so their voltages and delays are estimates until a testbench
measures them.

.. list-table::
   :header-rows: 1
   :widths: 3 17 25 7 25 23

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 11
     - The 4T XNOR core of FAS10_1 cannot meet its slow cold restore row.
     - At ss -40 C 1.08 V with B=C=1 only NMOS devices drive the node, to about 0.53 V. No inverter on it trips at 0.43 V with margin, and a keeper acts only after the trip.
     - high
     - Drive the steering node to both rails in every state (for example a transmission-gate XNOR and an in-cell inverter). The 4T core stays a study variant, and FA9_1 is treated likewise.
     - Seen twice on the schematic. In the XOR study (``python3 study/xor/run.py`` at commit 1122d65) the 4T core, as a two-input XNOR, reaches 0.538 V at ss -40 C 1.08 V against its inverter's 0.547 V. In the full adder study (``python3 study/fa/run.py`` at commit 18f96de) the restored S10T's steering node reaches 0.518 V against its restorer's 0.508 V, the keeper hardly turns on, and 8 vectors are wrong. The transmission-gate S10T holds every point and is the FAS10_1 topology. FAS10_1 is drawn in it (commit a72a8fe), with x among its restore nodes, and signoff ``spec`` meets both of its rows at every corner (row 1). ``library:cell:FAS10_1`` stays on pending for the datasheet and ``edder:goals:FAS10_1.area_um2`` for the area, and ``library:cell:FA9_1`` stands for FA9_1
   * - 12
     - Ideal sources hide failures where an input feeds an internal node through source or drain.
     - The 3T XOR of FA9_1 at inputs 1 and 0 reaches 0.86 V from an ideal source but 0.72 V from a PMOS-sized driver (threshold 0.70 V).
     - high
     - Benches drive each such input through sg13g2_inv_1. Characterisation drives every input from an ideal source, FAS10_1's included, so its tables leave the held pin's driver out (README, Liberty and Verilog).
     - The inputs of XOR2_1, XNOR2_1 and FA_1 drive gates only, and those of FAS10_1 also feed sources and drains. The XOR study runs every candidate from ideal sources and through sg13g2_inv_1, and the 3T core pulls the driving inv_1 92 mV below VDD at ff -40 C, while its ratioed 1 falls from 0.248 V to 0.203 V (``python3 study/xor/run.py`` at commit 1122d65). The specification bench of every drawn cell (``benches/spec_bench.py``) drives every input through sg13g2_inv_1. No test covers the Liberty's ideal sources
   * - 13
     - Liberty that keeps only the slowest side state makes fast-corner hold checks optimistic.
     - A to SUM takes 60 ps with B=CI=0 and 90 ps with B=CI=1, so one 90 ps arc hides -20 ps of hold slack.
     - high
     - One arc per side state, each with its own ``when``. This replaces the grouping by sense in row 3.
     - Built: each timing and internal-power group holds one side state. ``tests/test_characterise.py`` (both side states of XOR2_1's arcs; FA_1's A to COUT in both orders of unequal delays) and signoff ``arcs``
   * - 14
     - Power and leakage counted from VDD alone miss current drawn through input pins.
     - The 3T XOR held at A=1, B=0 carries a steady current from pin A to VSS.
     - medium
     - Sum the energy from VDD and every input source, and put steady input-pin current into each state's leakage.
     - Leakage is built so. Each state's figure is what every source delivers, the inputs held high included, and signoff ``arcs`` compares it with all sources in ngspice. Internal energy counts VDD alone, as signoff ``arcs`` defines it. For XOR2_1, XNOR2_1 and FA_1, whose inputs drive gates only, an input source's energy nets to zero over a rise and a fall. FAS10_1 is characterised the same way (commit a72a8fe), but its inputs reach diffusion (A at both muxes, B and CI at the XNOR, and CI at the carry mux too), so its internal power leaves out what the input sources deliver. On the schematic that share is 137 fJ against 1456 fJ from VDD over the 57-vector walk at tt 27 C (s10t_tg_drawn in ``python3 study/fa/run.py`` at commit 18f96de). No pending row stands for the input sources' share in FAS10_1's Liberty. ``study:levels`` and ``study:kit_compare`` stand for the study's side

Findings of the work
--------------------

Rows 15 and 16 were found while building the first cells. The routing run
behind the failing case of row 16 was made on a tree that was never committed
and is not recorded.

.. list-table::
   :header-rows: 1
   :widths: 3 17 25 7 25 23

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 15
     - The contact floor changes a sized cell.
     - The full adder study sized the transmission-gate S10T with 0.15 um NMOS devices, but a contact needs 0.30 um of diffusion, so 12 of its 26 devices are drawn wider than simulated (the study's comparison of s20 with the drawn widths, commit 18f96de).
     - medium
     - Simulate the floored widths, and draw dog-bone diffusions where the loss matters.
     - The full adder study (``python3 study/fa/run.py`` at commit 18f96de) runs the sized S10T at the widths the layout draws. It has no wrong vector at six points and a least margin of +0.531 V at ss -40 C 1.08 V, but a PDP of 4.06 fJ against 3.40 fJ at tt 27 C. Dog-bone diffusions stand under ``study:sizing``
   * - 16
     - A channel with one level of gate contacts cannot route the mirror adder.
     - FA_1 (28 devices, 18 sites) with every gate contact on one level: after 30 negotiation passes the router still leaves clashes between CI and the sum-bar node.
     - high
     - A wide cell puts the gate contacts of each of its three longest input nets on a level of their own (1.26, 1.68 and 2.10 um), and a gap where one net climbs through the channel is widened to clear a Via1 beside it.
     - FA_1 in signoff ``drc``, ``lvs``, ``lef`` and ``abutment``

Review of the changed design
----------------------------

Rows 17 to 21 come from the review of the changed design (split-gate columns,
double height, recorded routing, one arc per side state, the block's pins and
NWell, and the CI budget), which read the requirements, the earlier cases and
the design. Rows 22 and 23 were found by a probe that placed and routed an
8-bit ripple adder of FA_1, XOR2_1 and XNOR2_1 with kit flip-flops in ORFS, row
24 while fixing row 22, and row 25 in the first attempt at FAS10_1's layout.
The probe block is not in the tree, and the runs behind its figures in rows 22
and 23 are not recorded. Neither are the routing searches behind the counts of
placements and passes in rows 24 and 25, which were run on trees that were
never committed.

.. list-table::
   :header-rows: 1
   :widths: 3 17 25 7 25 23

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 17
     - Unate carry arcs kept only their slowest side state.
     - FA_1's A to COUT is positive unate. With (B, CI) = (1, 0) a rising A discharges only the carry-bar node, with (0, 1) it must also discharge nb, so one arc holds the slow figure and fast-corner hold analysis sees no fast one.
     - high
     - Every arc that more than one side state sensitises, unate or not, is written once per state with its own ``when``.
     - Built. ``tests/test_characterise.py::test_unate_carry_arc_keeps_both_side_states`` (two unequal side states of FA_1's A to COUT, in both orders) and signoff ``arcs``
   * - 18
     - A Metal1 climb between the rows of a double-height cell crosses the VDD rail.
     - CMP42_1's S1 climbs from the lower row to the upper one through the middle rail. The cell's own DRC and LVS still pass, because the n-tap joins the two rail pieces, but in a block the Metal1 followpin covers the gap and shorts S1 to VDD.
     - high
     - Nets cross the middle rail only in Metal2, the rail stays whole, and the generator fails on any Metal1 of another net inside a rail band.
     - Not built yet. A generator test with a row that needs a climb, and the block's LVS through signoff ``routed``; ``library:cell:CMP42_1`` stands for them
   * - 19
     - The PDN's followpins may short VDD to VSS once 7.56 um rows exist.
     - Tall rows share the base rows' origin and alternate R0 and MX. Followpins that put VDD on top of every R0 row, whatever its height, lay a VDD followpin on a VSS one every 15.12 um. This was read from OpenROAD's source, not run.
     - high
     - The first double-height floorplan is probed for the net of every Metal1 followpin before CMP42_1 enters the block. If the fault holds, followpins are made before the tall rows exist, or removed from them.
     - Not built yet. The floorplan probe and the block's LVS will cover it, and ``library:cell:CMP42_1`` stands for them. ``edder:routed:*`` left pending with commit e41ded4, when the single-height block passed signoff ``routed``
   * - 20
     - The compressors alone overrun the CI budget.
     - At about 0.2 CPU s per FA-sized copy and ns, a CMP42 specification bench over the 992-pair walk takes about 990 s a corner, and its characterisation about 1,600 s a corner, on the slow machine. These are estimates from that rate, and the run that gave the rate is not recorded.
     - low
     - Threshold copies leave the transient deck, long walks are cut into segments that run in parallel, characterisation runs one process per grid point with windows sized by load, and a CMP42-sized deck is timed first.
     - The split is built for every drawn cell (``benches/spec_bench.py``): the transient carries only the cell and its drivers, the thresholds come from a DC deck of their own, and the maximum step is 100 ps. Before the split, the specification stage of ``signoff run`` took 218 s wall and about 700 CPU s on this machine. That run and the CI log of the run after the split are not recorded (the row came with commit 14ca860). Segments and the CMP42 deck stand under ``library:cell:CMP42_1``
   * - 21
     - A 30-minute CI rule does not survive a fourfold spread between machines.
     - One commit took 154 s on one machine and 645 s on another, so 30 minutes on a fast machine is about 126 minutes on a slow one, past CI's limit. Which commit and command gave these times is not recorded.
     - low
     - CI is held to 20 minutes on 2 cores on the measuring machine, and a fixed reference run is timed at CI's start.
     - ``.ci/run`` prints the wall time of the reference run (FA_1's specification bench at the typical corner, ``make reference``) and each stage's wall and CPU time; a clean clone under ``taskset -c 0,1`` is the measuring run
   * - 22
     - OpenROAD finds no access point on XNOR2_1's pin A.
     - In the probe block, DRT-0073 on XNOR2_1/A for 11 of 11 instances, on the platform's tracks and on the kit's own, and on XOR2_1/A for 1 of 4. XNOR2_1's A is two Metal1 islands joined by an inner Metal2 strap that the LEF writes as OBS, so no Via1 from the pin clears it, and XOR2_1's A has about 0.2 um of clear room.
     - high
     - Every signal pin is one Metal1 shape that Metal2 tracks reach at two points or more in every orientation, with no inner Metal2 over it, and a pin-access run of our own checks every cell.
     - ``make pin-access`` in CI (``pin_access/run.py``), which fails on a pin with fewer than two access points in any orientation. Before the fix of commit e5d8c51 it found XNOR2_1/A with none (DRT-0073 in all four orientations) and XOR2_1/A and XNOR2_1/B with one. That run is not recorded. ``library:pin_access`` keeps what row 24 leaves open
   * - 23
     - Our NWell stops 0.03 um short of the kit's.
     - The probe block's GDS fails NW.b once in the kit's KLayout DRC: a 0.48 x 0.03 um notch between two FA_1 with a sg13g2_fill_2 between them. Our NWell starts at y = 1.72 um and the kit's cells at 1.75 um. Signoff's abutment check did not see it, because its default partners are nand2_1, dfrbpq_1 and fill_1.
     - high
     - The NWell edge and overhang are read from the kit's fill cell, and ``library.abuts`` names the fill cells that the block places.
     - Signoff ``abutment`` with sg13g2_nand2_1, sg13g2_dfrbpq_1, sg13g2_fill_1 and sg13g2_fill_2 in ``library.abuts``. The edge is read from sg13g2_fill_1 in the kit's GDS, and XOR2_1 and XNOR2_1 take an output stage of 2.38 times the rule (1.24 um PMOS) to keep NW.c below it
   * - 24
     - Inner Metal2 crosses some pins.
     - The mirror adder cannot be drawn in one plane. In FA_1 the carry-bar and sum-bar nodes join their PMOS and NMOS drains across the channel where A, B and CI run, so con crosses pin A, and sn crosses A, B and CI, in Metal2. XOR2_1's nx crosses its pin Y the same way. The first pin fix let signal nets climb as well, which left FA_1's B, CI and COUT as two Metal1 pieces joined by Metal2. Holding signal nets to Metal1 then settled on none of twelve pad placements, until the pad levels and the output order changed (below).
     - medium
     - Signal nets never climb, so every pin is one Metal1 shape. A wide cell gives each of its longest gate nets its own channel level, including a level that only some columns reach, and keeps other pads off a level that a long net runs along at their column. FA_1's output inverters stand at the cell's two ends, with COUT and SUM on the sides and a Metal1 lane along each side. Every pin keeps two Via1 landings with clear Metal2, and inner Metal2 never covers them. The crossing Metal2 stays over FA_1's A, B and CI, XOR2_1's Y and FAS10_1's A, B and CI, because only poly jumpers, which the kit's cells use, would remove it, and they are not drawn yet.
     - ``make pin-access``. On the committed LEF of the four cells, ``python3 pin_access/run.py lef/XOR2_1.lef lef/XNOR2_1.lef lef/FA_1.lef lef/FAS10_1.lef`` over commit 67abcda finds at least 3 access points on every pin in every orientation. The least is 3 on XNOR2_1 and FAS10_1, 4 on XOR2_1 and 6 on FA_1. The open part stands under ``library:pin_access``
   * - 25
     - The two-layer channel router did not route FAS10_1.
     - The first attempt put the 26 devices in 22 sites and 14 columns, with no split poly. About ten nets (x, xb, A, B, CI, bb, an, sm, cm) ran along the channel over overlapping spans, and every pad placement tried left clashes. The tries were eight placements at 30 negotiation passes, a 24-site order, 80 passes, Metal2 at three times Metal1 and a Via1 at 8 tracks. Once signal nets were held to Metal1 (row 24), CI or B could not be joined at all, because in the S10T the inputs reach sources and drains on both sides of the steering and mux nets. The second attempt, with split columns and a poly bar for x (see the fix), tried three orders with 12 to 16 pad placements each at 30 passes. The order with one PMOS diffusion and x's inverter at the left (21 sites) left x, cm and bb clashing over the XNOR's columns, or B unjoined. With x's inverter and the semi-inverter split at the right end of the mux run (23 sites), five placements settled, but then a pin (A, in the one traced) had no two Via1 landings left under the inner nets' Metal2. With x's inverter at either end (22 sites), COUT or SUM could not be joined, or clashes stayed. None of these changes settled the routing alone: Metal2 at 3, 10 and 30 times Metal1, a Via1 at 10, 20 and 40 tracks, slower clash growth with more history, Metal2 columns every 0.24 um, routing the inner nets again around landings reserved for the pins, and routing each clashing net again with no clash allowed after three passes with the same clashes. The first of the last two was later replaced by the way round the pins given in the fix, and the second was kept. Commits 815e78c, 3cb8e16 and a72a8fe describe these attempts.
     - high
     - Split-gate columns, which the design gave this cell from the start, and a poly bar for x came first. Three router changes followed, all tried on the order with x's inverter and the semi-inverter split at the right end of the mux run (23 sites). In a cell with split columns, an inner net pays four times more to clash with an input or output net, which cannot climb. A clash that stays the same for three passes sends each clashing net to look for a way that clashes with nothing. Where a settled routing leaves a pin without two landings, the pins keep their Metal1 and get landings above and below the diffusion rows first, and only the inner nets that then break a rule, or clash, are routed again. The first of twelve pad placements then routes, and ``cells/routing.toml`` records it (commit a72a8fe). FAS10_1 is drawn in 23 sites, one over its goal, and is clean in the kit's DRC, LVS, abutment, LEF and pin access (``signoff run signoff/edder.toml`` and ``make pin-access`` at commit a72a8fe). The shipped cells are drawn as before, byte for byte.
     - ``tests/test_split.py``, signoff on FAS10_1, ``make pin-access``; the area stands under ``edder:goals:FAS10_1.area_um2``

Repair of a new user's run and a seeded mutation run
----------------------------------------------------

Rows 26 to 31 come from a clean clone of commit 67abcda used as a new user
would use it, with an empty HOME, and from a seeded draw of 60 mutants of our
own measurement and check code (seed 20261220), of which 20 survived and 14
were gaps in the tests. The draw was made by a mutation harness outside the
repository on a clean clone of commit 67abcda, and the harness is not kept. The score of that draw is a score, not a gate: no test
draws mutants in CI.

.. list-table::
   :header-rows: 1
   :widths: 3 17 25 7 25 23

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 26
     - Two checks passed without judging anything.
     - ``make pin-access`` printed PASS for 12 pins when only XOR2_1 was built, because a cell whose LEF is missing was not counted. ``python3 -m edder.rules`` printed "44 rules match the deck" and exited 0 with pSD.j, which the layout reads, removed from the table.
     - high
     - The pin-access run over the build requires a LEF for every row of the topology table. The rules that the generator reads are listed in ``edder/rules.py``, and both the command and every build stop on one that the table lacks, naming it.
     - ``tests/test_pin_access.py::test_a_table_cell_without_a_lef_fails``, ``tests/test_rules.py::test_cli_fails_on_a_rule_the_generator_reads_and_the_table_lacks`` and ``test_used_rules_are_every_rule_the_generator_reads``, which holds the list equal to every rule the generator's source reads
   * - 27
     - Bad input ended in a traceback or a misleading line.
     - ``python3 -m edder verilog NOSUCH`` gave a traceback and ``lib NOSUCH`` said "no extracted netlist". A TOML syntax error in the topology table did not name the file, ``w = "wide"`` gave "no W multiplier for group 'carry'", and a rule deleted from the rule table gave a bare KeyError, once from inside the process pool.
     - medium
     - Every command checks its cell names against the table first, the table and rule readers name the file with tomllib's line and column, each row key is checked for its type, and the rule table is checked for the generator's rules before the pool starts. Each of these stops with one line ``edder: FILE: ...`` and writes nothing.
     - ``tests/test_topology.py`` (``test_bad_row_stops`` with ``w_text``, ``order_text`` and ``syntax_error``, ``test_cli_names_a_cell_without_a_row``, ``test_cli_stops_on_a_garbled_liberty``) and ``tests/test_rules.py::test_cells_stop_on_a_missing_rule_with_one_line``
   * - 28
     - Make targets and the install broke a new user's run.
     - ``make lib`` on a fresh clone stopped with "there is no file build/gds/XNOR2_1.gds", and ``make test`` failed one test after ``make cells`` until ``make extract`` had run, with a message naming ``make lib``. ``make setup`` installed the package editable into the machine's Python, so CI's clone re-pointed the work tree's ``edder``.
     - medium
     - ``extract`` depends on ``cells`` and ``test`` on ``setup`` and ``extract``, through stamp files in ``build/`` so that nothing is built twice. ``make setup`` makes ``.venv/`` in the work tree, and the Makefile puts its bin first on PATH.
     - The clean-clone run of ``.ci/run`` with an empty HOME
   * - 29
     - The README claimed more of signoff's ``arcs`` than it does, and energy, leakage and capacitance had no check of our own.
     - ``arcs`` re-simulates each delay and slew table at one grid point and at sharp bends. It holds pin capacitance, three leakage states and rise plus fall energy only within 1.35 times, so a swapped rise and fall energy passes it.
     - medium
     - A hand-written deck on the extracted FAS10_1 holds the typical Liberty's rise and fall energy of one arc apart, one pin's capacitance and two leakage states. Internal energy is defined in the README and the Liberty's header as VDD's alone, with the share that FAS10_1's CI driver delivers at that point.
     - ``tests/test_crosscheck.py``, including ``test_swapped_energy_tables_fail``
   * - 30
     - A block that used our cells was not checked for antenna breaks on their inputs.
     - The block's sign-off noted that antenna was "not checked, for want of ANTENNAGATEAREA in the LEF" for every input of the four cells.
     - high
     - The LEF writer gives every input ``ANTENNAMODEL OXIDE1`` and ``ANTENNAGATEAREA``, and every output and every input that reaches a diffusion ``ANTENNADIFFAREA``, from the drawn Activ.
     - ``tests/test_lef.py`` against hand sums, and the block's ``signoff run signoff/mult8.toml``
   * - 31
     - Fourteen mutants of our measurement and check code survived the tests.
     - The bench mains reading the wrong argument, Table I's rows read in another order, the steering node read from the wrong letter, the leakage deck's ``alter`` dropped, a non-zero ngspice exit accepted, the integral's span swapped, the first data row skipped, the Liberty's leakage and internal power groups lost or misplaced, and a block statistic of zero area accepted.
     - medium
     - A short test for each, shown to fail on its mutant in a copy of the tree. A swap of the B and CI sources in the Table I deck was found by reasoning, since B and CI enter x, SUM and COUT alike, and has a test of the deck's text.
     - ``tests/test_benches.py``, ``tests/test_table_one.py``, ``tests/test_characterise.py`` and ``tests/test_block.py``

Repair of characterisation's budget
-----------------------------------

Rows 32 and 33 come from the repair that split characterisation into small
jobs. The plan's design review ("Design review of the first plan", section
"Review of the changed plan (turn 3)", its row 20) had found 687 CPU seconds
of characterisation for four cells against the five minutes the stage was
given.

.. list-table::
   :header-rows: 1
   :widths: 3 17 25 7 25 23

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 32
     - The characteriser took every source's leakage from VDD's energy.
     - Internal energy is VDD's alone, yet the leakage taken from it over each window counted what the input sources deliver too. For FAS10_1's CI to SUM arc at the typical corner the term is 0.9 aJ, so no figure moved (a run of a scratch harness on the work tree of commit 18c0ad4, not kept).
     - low
     - VDD's own leakage is taken from VDD's energy, and every source's still gives the Liberty's leakage.
     - ``tests/test_characterise.py::test_energy_loses_only_the_leakage_of_vdd``
   * - 33
     - A largest step set by the slowest edge alone misses fast output edges.
     - With the step at a twentieth of the input ramp or the output edge, whichever is slower, ngspice stepped over XOR2_1's output edge at a 2.5 ns slew and 1 fF (an 85 ps slew read as 92 to 93 ps, 24 of 400 figures outside 0.5% or 1 ps at the typical corner). The output edge is fast even under a slow ramp, and at 1 fF its whole charge is under ngspice's default CHGTOL, so the truncation error control does not see it. Runs of ``/tmp`` harnesses on the work tree of this repair, not kept.
     - medium
     - Only where the ramp is more than eight times the output edge does the ramp set the step (a fortieth of the ramp), and those points run with CHGTOL 1e-18 C and TRTOL 0.15 so that the error control places the steps on the edge. Every other point keeps the step of a twentieth of the output edge within 5 to 40 ps. Tighter control on every point, or a larger step at heavy loads, cost more or moved XOR2_1's delays by up to 0.7% (runs of scratch harnesses on the work tree of commit 18c0ad4, not kept).
     - ``scripts/step_check.py`` against a 1 ps step on FA_1 at the slow corner and XOR2_1 at the typical corner (the README gives its tables), and ``tests/test_characterise.py`` for the switch just past eight edges

Repair of a second new user's run and a second mutation run
-----------------------------------------------------------

Rows 34 to 40 come from clean clones of commit cb0356a used as a new user
would use them, and from a second seeded draw of 60 mutants of our own
measurement and check code (seed 20261222), of which 46 were killed, 10 were
real gaps, 2 changed only a boundary and 2 were equivalent. The draw was made
by a mutation harness outside the repository, which is not kept. Each case
below is a test that failed on cb0356a and passes on the repair.

.. list-table::
   :header-rows: 1
   :widths: 3 17 25 7 25 23

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 34
     - The pin-access run passed a LEF that had lost a pin.
     - With PIN B removed from XOR2_1's LEF, ``make pin-access`` printed "PASS, 60 pins in four orientations".
     - high
     - Every port of the cell's topology row must be a PIN of the LEF the run reads, with USE SIGNAL, POWER or GROUND as the row gives it, and the LEF may hold no other pin. The check runs before OpenROAD, and a miss stops the run with one line that names the LEF, the cell and the pin.
     - ``tests/test_pin_access.py::test_pins_other_than_the_rows_ports_fail`` (seven cases)
   * - 35
     - Row keys that the generator does not draw were ignored.
     - ``height = 2``, ``drive = 4`` and ``narow = "dogbone"`` on XNOR2_1's row built the normal cell and exited 0.
     - medium
     - An unknown key stops with one line that names the table, the row and the key. Each topology lists the heights and drives it draws (one each today), and any other stops the same way.
     - ``tests/test_topology.py::test_bad_row_stops`` (``height_two``, ``drive_four``, ``misspelt_key``) and ``test_cli_writes_no_file_on_a_bad_row``
   * - 36
     - The README's commands and signoff's benches and faults failed outside the virtual environment.
     - After ``make setup``, ``python3 -m edder cells XOR2_1`` ended in a traceback and ``signoff run signoff/edder.toml --only faults`` failed on "No module named pytest". The Makefile kept an inherited ``PDK=sky130A``.
     - medium
     - signoff's benches, faults and builds name ``.venv/bin/python3``, and the README writes its Python commands with it. The Makefile sets PDK to ``ihp-sg13g2``, and the specification bench sets it for ngspice.
     - ``tests/test_cli.py::test_readme_command_runs_as_written_in_a_plain_shell`` (PATH without ``.venv/bin``, ``PDK=sky130A``), ``tests/test_make.py::test_an_inherited_pdk_is_overridden``, and ``signoff run signoff/edder.toml --only faults`` in a plain shell with ``PDK=sky130A``, which passed 3 of 3 faults on the repair's work tree
   * - 37
     - Bad input ended in tracebacks, or in messages that named the wrong file or printed Python objects.
     - ``PDK_ROOT`` without the kit (49, 49 and 36 lines from ``edder cells``, ``make cells`` and the pin-access run), ``--out`` naming a file (41 lines), ``pin_access/run.py nosuch.lef`` (20 lines), ``edder verilog --out afile`` blaming the Liberty, "a device is placed twice" without the device, and a stale record's message naming the cell twice and printing a dict.
     - low
     - Missing kit files raise ``KitError``, which every command turns into one line. Output folders are checked before any work. The duplicate and stale-record messages name the row, the device and each reason with its count. The Verilog writer makes every model before it writes one file.
     - ``tests/test_cli.py``, ``tests/test_pin_access.py`` (``test_missing_kit_fails_with_one_line``, ``test_unreadable_lef_fails_with_one_line``), ``tests/test_kit.py``, ``tests/test_topology.py`` (``placed_twice``) and ``tests/test_record.py::test_stale_record_stops_the_build``
   * - 38
     - A search of an unchanged row no longer found its recorded routing.
     - ``edder cells --search XNOR2_1`` gave ``[-85, 0, -85, 0, 0]`` (4 vias, 6.78 um of Metal2) where the record holds ``[-85, 85, 0, 0, 0]`` (2 vias, 2.54 um). Since commit a72a8fe a placement whose pins landed only after inner nets made way counted towards the search's quota at once, so ten such placements ended the series before placement 68, whose pins land directly.
     - medium
     - Placements that need to make way are held back and tried only once the series is over and too few others settled. The search of each of the four rows gives its record again, and a rebuild from the record draws the same GDS, CDL and LEF as before. FA_1's search now tries all 12 placements, as it did when its record was written.
     - ``tests/test_record.py::test_search_of_an_unchanged_row_gives_the_record`` (XOR2_1 and XNOR2_1)
   * - 39
     - A build stamp stood for files that were gone.
     - With ``build/lef/XOR2_1.lef`` deleted, ``make lib`` said "no LEF; run make cells" and ``make cells`` said "Nothing to be done".
     - low
     - The Makefile drops a stamp when any view or extracted netlist that it stands for is missing.
     - ``tests/test_make.py`` (a missing LEF, GDS, CDL or netlist)
   * - 40
     - Ten behaviour changes in our own checks went unseen by the tests.
     - Survivors in restore's supply check, tableone's default temperature, the characteriser's input ramps, the Liberty's units, the rule reader's line number, step_check's failure exit and the GDS writer's coordinates, labels and boundary.
     - medium
     - A short test for each, shown to fail on its mutant in a copy of the tree. step_check also stops with one line on kit and table errors and on runs that measured different edges.
     - ``tests/test_benches.py::test_supply_that_moves_or_is_not_positive_fails``, ``tests/test_table_one.py::test_run_without_a_header_simulates_at_27_c``, ``tests/test_characterise.py::test_each_input_ramps_once_at_each_of_its_own_steps`` and ``test_liberty_states_the_kit_units``, ``tests/test_rules.py::test_unparsed_output_call_raises``, ``tests/test_step_check.py::test_a_failed_ngspice_stops_the_check_and_names_the_cell_and_corner``, ``tests/test_views.py::test_gds_holds_every_drawn_shape_and_label_in_nm``

Characterisation by side-state class
------------------------------------

Rows 41 to 46 come from the repair that characterises by side-state class so
that the compressors can be characterised at all, and from the measurements
it made of what is left. The figures name their runs, and the README gives
the tables.

.. list-table::
   :header-rows: 1
   :widths: 3 17 25 7 25 23

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 41
     - Walking every single-input transition makes a compressor ten times dearer than it needs to be.
     - A 4:2 compressor walks 160 transitions a grid point, though X4 and CI reach the first adder only through S1, so many of their side states are the same transition.
     - low
     - Side states are grouped into classes from the circuit: the operating points of the leakage jobs and the devices of the extracted netlist, refined over the corners. A closed walk holds one rise and one fall of each class, and each class is one arc whose ``when`` covers all of its states. The four drawn cells keep one state a class, and their Liberty came out byte for byte the same.
     - ``tests/test_classes.py``: the compressor proxy's 112 transitions with no unmeasured move, every member of each class within 2% or 3 ps of its class in a full 160-transition run (widest 3.19 ps, 0.56%), and a copy with X4's classes merged across S1 failing; signoff ``arcs``, ``liberty``, ``logic`` and ``rebuilt`` in the CI of commit 9723834
   * - 42
     - CPU seconds cannot compare the cost of two runs.
     - Two runs with the same Newton iterations took 2.80 and 4.46 s, and the same window-cut grid of FA_1 spread by 13% in CPU between two runs.
     - low
     - Each job reads ngspice's iteration tally, and ``make lib``, ``make bench-speed`` and the scripts print device evaluations (iterations times devices) beside CPU. A log without the tally fails the job.
     - ``tests/test_characterise.py`` (``test_iterations_are_the_last_tally_of_the_log``, ``test_a_log_without_an_iteration_tally_fails``); 65,408,172 evaluations in both a run on eight cores of the work tree and the two-core CI of commit 9723834
   * - 43
     - A transition's figures depend on the transition before it.
     - At the middle grid point, one other walk changes FA_1's delays by as much as 5.67 ps (0.94%) at the typical corner and 9.90 ps at the slow, and FAS10_1's by 12.63 ps (1.65%), past the step check's own 0.5% and 1 ps. A 1 ps step gives the same differences. At 0.001 pF with the fastest or slowest slew the predecessor moves some figures past the specification's 5% or 2 ps: FAS10_1 typical and slow, FA_1 and XNOR2_1 slow.
     - medium
     - None yet. The Liberty carries these figures: the characteriser does not settle the stack nodes before a measured transition.
     - ``scripts/walk_order.py`` and ``tests/test_walk_order.py``; ``library:view:liberty`` in ``signoff/pending``
   * - 44
     - Today's windows are too short for a two-stage cell at the slow corner.
     - In the compressor proxy at 0.0966 ns and 1 fF, SUM ends the 25th step at 1.041 V, outside 2% of 1.08 V, because the second adder needs 1.04 to 1.08 ns after the ramp against 1.03 ns.
     - medium
     - None here, since no compressor is drawn yet. The compressor's issue must lengthen the slow corner's window. Windows sized by each cell's settling were measured, and they save 0 to 16% where they hold (none at the slow corner), so they were not built.
     - ``scripts/window_cut.py --proxy slow_1p08V_125C``, which fails on today's windows; ``library:cell:CMP42_1`` in ``signoff/pending``
   * - 45
     - The characteriser wrote the transient's stop to six digits.
     - A walk past 1000 ns (the proxy's 112 steps of 10.2 ns, 1143.632 ns) stopped up to 5 ps early, and the run failed as cut short.
     - medium
     - The stop is written in full.
     - ``tests/test_characterise.py::test_a_long_walk_stops_at_its_end_written_in_full``
   * - 46
     - The ten cells do not fit the CI budget even with classes.
     - Projected from the two-core CI of commit 9723834 and the proxy's counts, the ten cells need about 12,800 CPU s against 5,400, characterisation 9,100 s of it, 80% of that in the two compressors.
     - low
     - None yet. No tolerance, side state or grid point was given up. The README names what could close the gap, each needing its own accuracy check: characterising a compressor from its two restored cores, fewer slews at heavy loads, or characterising only cells whose netlist changed.
     - The README's projection table

The double-height compressor
----------------------------

Rows 47 to 51 come from drawing CMP42_1 and from the runs that signed it
off. Row 13 of the plan's review is answered here by a floorplan probe, and
row 52 gives its result.

.. list-table::
   :header-rows: 1
   :widths: 3 17 25 7 25 23

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 47
     - A crossing's contact at a row's end walls off the output beside it.
     - With the crossing column 0.565 um from the SUM inverter, SUM's N and P contacts could not be joined across the channel: the inverter's gate contact on one side and S1's crossing contact on the other left no room for a Metal1 wire, and the search failed on 8 of its 12 placements with "nets SUM" and on the rest unsettled.
     - high
     - The crossing stands one Metal1 wire plus M1.b on each side from a neighbour's gate contact (0.68 um), the router gets a lane beside each crossing contact, and a column next to a crossing counts as an end column, whose gate contact hangs away from it.
     - ``.venv/bin/python3 -m edder cells CMP42_1 --search`` at commit a1db946 (both rows route); ``tests/test_double_height.py::test_rows_share_the_crossing_and_the_width``
   * - 48
     - The n-tap piece between a crossing and the cell's side was an untied island.
     - CMP42_1's first drawing kept a 0.205 um piece of the middle n-tap strip right of the crossing: the kit's deck flagged Act.d (0.0615 um2 against 0.122), pSD.g and NBL.e, alone and in every abutment.
     - high
     - A piece of the cut strip that cannot hold a tap contact of its own is left out.
     - signoff ``drc`` and ``abutment`` at commit a1db946
   * - 49
     - The pin-access run passed a double-height cell placed on a single row.
     - Before the change, CMP42_1 stood on one 3.78 um CoreSite row, overlapping nothing that OpenROAD checks, and every pin had access points.
     - medium
     - The run places a cell on a row of the site its LEF names, with kit fill cells beside each 3.78 um of it, and runs ``check_placement`` first.
     - ``tests/test_pin_access.py`` (the tall cases, one with a pin of a single access point in the upper half failing in all four orientations)
   * - 50
     - The specification bench wrote input times past 1000 ns to six digits.
     - ``:g`` turned 1002.625 ns into 1002.62 ns, so an input edge of 125 ps came out as 120 ps in a long walk.
     - low
     - Times are written in whole picoseconds in full.
     - ``tests/test_benches.py`` (times past 1000 ns)
   * - 51
     - Tall rows alone give the PDN's followpins the wrong nets.
     - With the floorplan's CoreSite rows removed, ``pdngen`` put a VDD followpin on the VSS rail at the top of every R0 tall row, every 15.12 um, and no followpin on their middle VDD rail (12 clashes, 0 of 12 tall rows kept).
     - high
     - None needed in the block as configured: with the kit's rows beside ``ADDITIONAL_SITES = DoubleHeightSite``, every followpin matches every row's rail. The block keeps the CoreSite rows, and the probe reruns on its floorplan.
     - ``scripts/followpin_probe.py`` on the floorplan of the block's flow with CMP42_1's site added (26 followpins, all 25 CoreSite rows and all 12 tall rows kept), and ``tests/test_followpin_probe.py``

Review of the compressor's design
---------------------------------

Rows 52 to 58 come from a review of the compressor as built, by a reader of
the issue's requirements, the plan and a summary of the changes alone. The
reviewer's own figures are arithmetic on the measured ones.

.. list-table::
   :header-rows: 1
   :widths: 3 17 25 7 25 23

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 52
     - The ten cells do not fit the CI budget, now measured on the real compressor.
     - CMP42_1's characterisation takes 3,545 CPU s and 1,784 s wall on two cores, 12.3 times FA_1. Two compressors alone need about 7,100 CPU s of characterisation against 5,400 for the whole CI. The two-core CI of commit d88a1d8, with five cells, took 6,139 CPU s and 3,356 s: within the 60 minutes, over the 5,400 CPU s.
     - low
     - None in this issue. No tolerance, side state or grid point was given up. The README gives the projection, by how much it misses and where the time goes. The largest cut left is characterising a compressor from its two restored cores.
     - The README's ten-cell projection; CI's stage times with the reference run
   * - 53
     - The window grows by a depth that the topology states rather than one measured per point.
     - A later cell that states too small a depth would get windows too short for it.
     - medium
     - None. A window too short fails the job: an output not within 2% of its rail at a window's end stops the cell with a line that names the point. The built rule was measured: the proxy's outputs use at most 77% of a window at the slow corner, and CMP42_1's figures hold within 0.5% or 1 ps of a 1 ps step. Windows sized per point were measured before and save 0 to 16% (row 44).
     - ``tests/test_characterise.py`` (an output 1.95% from its rail at the end of a depth-2 window passes and one at 2.05% fails, through ``run_points`` with the stub ngspice)
   * - 54
     - The specification bench's segments start from an operating point, not from the charge the walk left.
     - At the three cuts of the 992-pair walk the floating stack nodes of both cores start at their DC levels.
     - low
     - None. The bench's figures are settled levels at the end of each vector, which stack-node history does not move: four segments give the same figures as the whole walk on CMP42_1's schematic at all three corners, and two give FA_1's extracted figures within 2e-10 of the whole walk.
     - ``tests/test_benches.py`` (FA_1 extracted, whole against two segments, within 1 mV)
   * - 55
     - The double-height cell's neighbours in abutment.
     - CMP42_1 beside itself in MY puts both crossings' poly against one side.
     - high
     - None beyond the design. The crossing's contact keeps half of Gat.b from the side by construction, and signoff's abutment check builds 7.56 um rows with the cell in every flip and the kit's partners.
     - signoff ``abutment`` (its 7.56 um rows)
   * - 56
     - The rail-band guard covers Metal2 only.
     - The requirement names Metal2 or above.
     - low
     - None needed: the generator draws no layer above Metal2. The guard stops on Metal1 of another net in a band and on Metal2 within 0.43 um of a rail's centre, with a test at each edge of each rail.
     - ``tests/test_double_height.py`` (``test_metal1_of_another_net_in_a_rail_band_fails``, ``test_metal2_near_a_rail_centre_fails``)
   * - 57
     - One list of gate contacts for both rows could shift the upper row's choices.
     - A change to the lower row's number of contacts would move every stored choice of the upper row onto other columns.
     - low
     - The record keeps each row's list apart (``pads`` and ``upper_pads``), and a row whose list does not fit it stops the build with a line that names the row.
     - ``tests/test_double_height.py`` (``test_a_record_that_does_not_fit_a_row_stops``, ``test_record_with_an_unknown_key_fails``)
   * - 58
     - Each double-height cell's LEF defines the site.
     - CMP42_2 will define ``DoubleHeightSite`` again, and OpenROAD's handling of two equal definitions has not been run.
     - low
     - None while CMP42_1 is the only tall cell. The cell that adds a second definition runs the pin-access and floorplan runs with both LEFs.
     - ``library:cell:CMP42_2`` in ``signoff/pending``

The multiplier with compressors
-------------------------------

Rows 59 to 70 come from placing CMP42_1 in the multiplier and from a review
of that change by a reader of the issue's requirements, the plan and a summary
of the change alone. Slacks are signoff's, at the slow corner with the 10 ns
clock. The runs named A to E are routed blocks outside CI, each from a copy of
the tree with one change, judged by ``signoff run signoff/mult8.toml --only
timing,layout``. A to D share the ``flow/mult8/common.mk`` of commit 2ac8a51
(clock tree of ``buf_8``), and B to D its generator (FAS10_1 margin 0.5 ns),
whose own block gave 3.864 ns. E is commit dbc9dab with the clock tree of
``buf_2`` and ``buf_4``.

.. list-table::
   :header-rows: 1
   :widths: 3 17 25 7 25 23

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 59
     - The clock tree broke the Liberty's fanout limit on a larger block.
     - With ``CTS_CLUSTER_SIZE`` 8 and ``CTS_BUF_DISTANCE`` 100, 82 flip-flops through ``common.mk`` got a root buffer that drove all 16 leaf buffers.
     - high
     - A buffer at every branching point of the H-tree (``-branching_point_buffers_distance 1``) and clusters of 8: the same 82 flip-flops give a largest fanout of 6, and 88 give 6. The core of ``common.mk`` does not hold 100 flip-flops with their adder (detailed placement failed), so 88 is near the largest block the file can serve.
     - ``make cts-probe`` (outside CI; ``scripts/clock_fanout.py`` on the tree, tested in ``tests/test_clock_fanout.py``); signoff's ``electrical`` check on the multiplier in CI
   * - 60
     - ``CTS_ARGS`` replaces every argument that ORFS would give.
     - Settings left in ``CTS_CLUSTER_SIZE`` or ``CTS_BUF_DISTANCE`` would be ignored without a word, and ORFS's defaults would be dropped.
     - medium
     - The two variables are gone from ``common.mk``. ``CTS_ARGS`` names ORFS's defaults (``-sink_clustering_enable``, ``-repair_clock_nets``) with ours.
     - The CTS log of ``make block`` (15 buffers, leaves of 4 and 5 sinks)
   * - 61
     - A buffer at every branch costs the small block clock power.
     - The multiplier's tree went from 9 to 15 buffers. Of the platform's ``buf_8`` that raised the block's power from 0.340 to 0.424 mW on the bench's workload (run A against the recorded figure of b9d1a48).
     - medium
     - The tree is built of ``buf_2`` and ``buf_4``: run E gave 0.362 mW at the same slack (3.858 against 3.852 ns), and so did the block of commit 6619134. The kit-only block went from 0.454 to 0.391 mW with the same change.
     - ``runs/signoff.csv`` (power within 2% in CI's ``record`` check)
   * - 62
     - The issue asks for CMP42_1 where a column holds four bits or more. The generator puts one only where a column holds five at a stage's start.
     - A column of four bits and a COUT from below gets a full adder and a half adder, not a compressor.
     - medium
     - None. At four, compressors stack in the later stages of the middle columns. Run D (12 CMP42_1) gave 3.013 ns, against 3.864 ns for the tree as built (8 CMP42_1) at the same margin.
     - Run D; ``tests/test_block.py`` (every row cell in the tree)
   * - 63
     - The tree takes seven carry-save stages, not the two of a plain 4:2 tree.
     - The high columns reduce one full adder a stage, a ripple inside the tree.
     - low
     - None. That ripple moves the high columns' carries early, so the final adder there is half adders. Dadda targets (6, 4, 3, 2 and others) gave a latest end 1.4 ns later in the generator's estimate. The estimate's figures were not routed.
     - The generator's arrival estimate
   * - 64
     - The compressors cost slack against a tree of full adders alone.
     - Run C, the same generator with no CMP42_1, gave 4.096 ns against 3.864 ns. The worst path passes CMP42_1's SUM from X1, 1.146 ns at the slow corner.
     - low
     - None. The block must use every row cell, and CMP42_1 is one. The report gives the figure.
     - Run C; ``reports/mult8.md``
   * - 65
     - The before and after slacks mix several changes.
     - 3.140 ns (the Wallace tree, b9d1a48) against 3.864 ns holds the tree, the parity order, the FAS10_1 rule and the clock tree at once.
     - medium
     - The runs are split at one ``common.mk``. The Wallace tree of 05c7eee gives 3.143 ns (run A). The compressor tree with a balanced parity tree gives 3.446 ns (run B). With the parity tree by arrival it gives 3.864 ns (same FAS10_1 margin). So the order of the parity tree is worth 0.42 ns and the new tree 0.30 ns.
     - Runs A and B; ``reports/mult8.md``
   * - 66
     - The arrival estimate uses the middle of the typical tables.
     - At a margin of 0.5 ns in the estimate, the routed block's slow-corner timing put three FAS10_1 (u_fa19, u_fa22, u_fa24) within 0.08 ns of the worst slack.
     - medium
     - The margin is 1.0 ns, because the estimate's delays run about twice the block's own. The nearest FAS10_1 then lies 0.64 ns above the worst slack on the block of commit dbc9dab, and 0.66 ns on that of 6619134. This was read with OpenSTA on signoff's slow-corner SPEF and SDC, in a session whose script is not kept.
     - None in CI. The reading is repeated by hand after a change to the tree.
   * - 67
     - The stripe run could stop testing its case without a word.
     - A change to the floorplan or the PDN moves the TopMetal1 stripe off a cell that is fixed by coordinates.
     - medium
     - ``flow/mult8/stripe_cmp42.tcl`` runs after the PDN. It reads the VDD stripe inside the core and an R0 row of the cell's site near the middle, and fixes the first CMP42_1 there. It stops the flow unless a VDD via lies on the cell's middle rail inside the cell.
     - ``make block-stripe`` (outside CI): 5 VDD vias on the middle rail of u_tree.u_cmp0; signoff ``drc`` and ``lvs`` pass
   * - 68
     - The techmap finds few full adders in a two-operand sum.
     - Yosys lowers ``a + b`` to a Brent-Kung carry, where ``extract_fa`` found 4 full adders for 8 bits.
     - low
     - None. Sums of three operands or more and products become carry-save rows, where it finds them: 11 FA_1 for ``a + b + c`` at 8 bits, 41 in the multiplier written as ``*``. ``flow/mult8/synth.py --fa`` fails when no FA_1 is left.
     - ``tests/test_block.py`` (``a + b + c`` gives at least 8 FA_1); ``make block-fa`` runs signoff's ``function`` group on the mapped block
   * - 69
     - Compressor pins are assigned by rule: the late bits go to X4 and CI, and so does a COUT from below.
     - If CMP42_1 had an arc from X4 or CI to COUT, carries would ripple across a stage.
     - low
     - The estimate's arcs are held to the typical Liberty's. CMP42_1 has none from X4 or CI to COUT.
     - ``tests/test_block.py`` (``test_the_estimate_has_exactly_the_arcs_of_the_typical_liberty``)
   * - 70
     - CI time on two cores.
     - Before this change the two-core CI took 3,356 s of the 3,600 s allowed, with 6,139 CPU s against the plan's 5,400.
     - medium
     - Partly. pytest now runs beside the block's placement and routing, which took 115 s off the wall time. The compressor in the block added about 200 CPU s, most of it OpenROAD's pin access of CMP42_1, done twice. Two green two-core runs of this change took 3,751 and 3,864 s, 4 to 7% over the 60 minutes, while other work shared the machine. Alone on the machine the run of commit fba5f4e took 3,000 s and 5,648 CPU s (reference run 6 s), against the plan's 5,400 CPU s. The cut with the most in it is still the compressor's characterisation from its two cores.
     - CI's stage times; the README's CI table
