# Full adder topology study

We want a full adder for the library whose outputs reach their rails at every corner, and we settle its topology on the schematic before layout. Four candidates are compared: the S10T of "Two New Low Power High Performance Full Adders with Minimum Gates" (Section V.B) rebuilt exactly from the text, two restored versions of it, and the 28T mirror adder as the reference. Each is simulated at six PVT points with two input drives, power and delay are taken at the paper's point, and the restored variant that holds is then sized for the least PDP. A fifth entry, s10t_tg_drawn, is the chosen sizing of s10t_tg at the widths the layout draws, and it is run like the candidates but not sized. Every figure in this report comes from one run of `python3 study/fa/run.py` (ngspice 45 with the PSP models of the kit's cornerMOSlv.lib), which also writes this file. The run is that of commit 18f96de, the last commit to change this file.

## Logic

Table I of the paper gives COUT and SUM from the steering signal S = B xor CI: COUT = S ? A : CI and SUM = S ? not A : A. The S10T steers by x = B xnor CI (the paper's structure (a)), so the NMOS side of each mux, on while x is 1, passes A to SUM and CI to COUT, and the PMOS side, on while x is 0, passes not-A to SUM and A to COUT. The mux outputs are therefore SUM and COUT themselves, and the two-inverter buffer after each keeps the sense.

| A | B | CI | S = B xor CI | x = B xnor CI | SUM = S ? not A : A | COUT = S ? A : CI |
|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 1 | 0 | 0 |
| 1 | 0 | 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 | 0 | 0 | 1 |
| 0 | 0 | 1 | 1 | 0 | 1 | 0 |
| 1 | 0 | 1 | 1 | 0 | 0 | 1 |
| 0 | 1 | 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 | 1 | 1 | 1 |

Both columns equal A xor B xor CI and the majority of A, B and CI on all eight rows. Before any simulation the run checks this rule and every candidate netlist at the switch level (a device conducts when its gate is at its on level, threshold losses are ignored) against SUM, COUT and the function of each restore node over the eight rows, and it stops on any mismatch.

## Candidates

| candidate | structure | T | T before buffers | restore nodes (stage fed) |
|---|---|---|---|---|
| s10t_paper | 4T XNOR, semi-inverter, single-device muxes | 18 | 10 | sm (buffer inverter), cm (buffer inverter) |
| s10t_restored | 4T XNOR, restorer and keeper on x, transmission-gate muxes | 25 | 17 | x (restorer), sm (buffer inverter), cm (buffer inverter) |
| s10t_tg | transmission-gate XNOR, inverter on x, transmission-gate muxes | 26 | 18 | x (x inverter), sm (buffer inverter), cm (buffer inverter) |
| s10t_tg_drawn | s10t_tg at s20 with the layout's floored widths | 26 | 18 | x (x inverter), sm (buffer inverter), cm (buffer inverter) |
| fa_mirror | 28T mirror adder | 28 | 28 | cb (COUT inverter, sum stage), sb (SUM inverter) |

s10t_paper is our rebuild of the paper's Section V.B. The 4T XNOR has N1 (gate B) passing CI to x, N2 (gate CI) passing B to x, and two series PMOS (gates B and CI) from VDD. The semi-inverter of A has its NMOS source on x, so not-A is driven low only while x is 0, the one state in which the SUM mux uses it. The muxes are one NMOS and one PMOS each, both gated by x. Its restore nodes are the mux outputs sm and cm, which feed the buffers. x feeds only gates and the semi-inverter's source, and its levels are given in the findings.

s10t_restored is the first restored variant, after finding 1 in the first round of the project's design review. An inverter on x (the restorer, skewed low at N 0.45 um, P 0.15 um, so that the NMOS-passed 1 trips it) drives xb, and a minimum-width PMOS keeper from VDD to x, gated by xb, lifts x to VDD once the restorer has switched. Both muxes are transmission gates driven by x and xb.

s10t_tg follows finding 11 in the second round of the project's design review and drives x to a rail in every input state. Its XNOR is a transmission gate passing CI while B is 1, and an inverter of CI whose PMOS source is not-B and whose NMOS source is B, which gives not-CI while B is 0 and is off while B is 1. not-B comes from an in-cell inverter of B. An inverter on x makes xb for the transmission-gate muxes. Against the paper's ten devices it adds eight: the inverter of B, the inverter of x and four devices in the muxes, with the XNOR itself still four devices.

s10t_tg_drawn is s10t_tg at sizing point s20 with the devices, names and widths of the layout's netlist of FAS10_1, in which no device is narrower than 0.30 um. Its widths are compared with s20 in the section after the sizing.

fa_mirror is the textbook mirror adder: a carry-bar stage (CI over A or B, in parallel with A over B, and its mirror), a sum-bar stage (carry-bar over A or B or CI, in parallel with A over B over CI, and its mirror), and an inverter on each. Its widths take twice the paper rule (NMOS 0.30 um, PMOS 0.52 um per device, n-fold in an n-high stack), so devices in two-high paths get 0.60 and 1.04 um and those of the three-high path 0.90 and 1.56 um. Its output inverters are the size of the buffers' second inverter, so every candidate drives its load from the same stage. The carry-bar node feeds the COUT inverter and the sum-bar stage, and the sum-bar node feeds the SUM inverter.

Every length is 0.13 um. The S10T widths other than s10t_tg_drawn's follow the paper's rule clipped at the kit's 0.15 um minimum (NMOS 0.15 um, PMOS 0.26 um, n-fold in series), and every S10T output has the two-inverter buffer (N 0.30 um and P 0.52 um, then N 0.36 um and P 0.62 um). Source and drain areas are left at zero, so the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits apply their own estimates.

| candidate | group | NMOS | PMOS | NMOS W (um) | PMOS W (um) |
|---|---|---|---|---|---|
| s10t_paper | steering core | 2 | 2 | 0.15 | 0.52 |
| s10t_paper | semi-inverter | 1 | 1 | 0.15 | 0.26 |
| s10t_paper | muxes | 2 | 2 | 0.15 | 0.26 |
| s10t_paper | buffers | 4 | 4 | 0.3, 0.36 | 0.52, 0.62 |
| s10t_restored | steering core | 2 | 2 | 0.15 | 0.52 |
| s10t_restored | restorer | 1 | 2 | 0.45 | 0.15 |
| s10t_restored | semi-inverter | 1 | 1 | 0.15 | 0.26 |
| s10t_restored | muxes | 4 | 4 | 0.15 | 0.26 |
| s10t_restored | buffers | 4 | 4 | 0.3, 0.36 | 0.52, 0.62 |
| s10t_tg | steering core | 3 | 3 | 0.15 | 0.26 |
| s10t_tg | restorer | 1 | 1 | 0.15 | 0.26 |
| s10t_tg | semi-inverter | 1 | 1 | 0.15 | 0.26 |
| s10t_tg | muxes | 4 | 4 | 0.15 | 0.26 |
| s10t_tg | buffers | 4 | 4 | 0.3, 0.36 | 0.52, 0.62 |
| s10t_tg_drawn | steering core | 3 | 3 | 0.3 | 0.52 |
| s10t_tg_drawn | restorer | 1 | 1 | 0.3 | 0.3 |
| s10t_tg_drawn | semi-inverter | 1 | 1 | 0.3 | 0.3 |
| s10t_tg_drawn | muxes | 4 | 4 | 0.3 | 0.3 |
| s10t_tg_drawn | buffers | 4 | 4 | 0.3, 0.36 | 0.52, 0.625 |
| fa_mirror | carry-bar stage | 5 | 5 | 0.6 | 1.04 |
| fa_mirror | sum-bar stage | 7 | 7 | 0.6, 0.9 | 1.04, 1.56 |
| fa_mirror | output inverters | 2 | 2 | 0.36 | 0.62 |

## Testbench

The inputs (A, B, CI) step through a walk of 57 vectors that covers all 56 ordered pairs of distinct input vectors exactly once: 000 001 000 010 000 011 000 100 000 101 000 110 000 111 001 010 001 011 001 100 001 101 001 110 001 111 010 011 010 100 010 101 010 110 010 111 011 100 011 101 011 110 011 111 100 101 100 110 100 111 101 110 101 111 110 111 000. Each vector lasts 2.5 ns (200 MHz) and every input edge is a 125 ps linear ramp. SUM and COUT each carry 20 fF. The transient limits the step to 8 ps, because with a 10 ps limit ngspice 45 stopped with "timestep too small" at an input breakpoint in some runs.

| point | model section | temperature | VDD |
|---|---|---|---|
| tt_25 | mos_tt | 25 C | 1.20 V |
| ss_125 | mos_ss | 125 C | 1.08 V |
| ff_m40 | mos_ff | -40 C | 1.32 V |
| tt_m40 | mos_tt | -40 C | 1.20 V |
| ss_m40 | mos_ss | -40 C | 1.08 V |
| tt_27 | mos_tt | 27 C | 1.20 V |

With the ideal drive the PWL sources sit on A, B and CI. With the inv_1 drive each pin is the output of a kit sg13g2_inv_1 from the kit's standard-cell SPICE netlist, fed by a PWL source of the opposite sense. The pin columns give the worst settled level over A, B and CI in that case.

The settled value of a node in a vector is its worst sample over the last 5 % (125 ps) of the vector, the least where the node's function says 1 and the greatest where it says 0, and all 57 vectors count. A vector is wrong when SUM or COUT settles more than 10 % of VDD from its rail, and flipped (a subset) when one of them is on the wrong side of VDD/2. Out 1 and out 0 are the worst over both outputs, classified by the function, so an output stuck at the wrong rail shows as a worst 1 near 0 V.

A restore node is every internal node that feeds a restoring stage. Each stage is swept alone in DC (0.5 mV steps) at the same point, and its threshold is where its output equals its input. The mirror's sum-bar stage is swept with ABC at each of the six states other than 000 and 111, in which it inverts carry-bar. The margin is min(worst 1 - Vth, Vth - worst 0), taken over every stage and state a node feeds. swing_frac is (out 1 - out 0) / VDD. A candidate fails a point when a vector is wrong or a margin is not positive.

Power and delay are taken at tt 27 C 1.2 V with the ideal drive. The energy is the integral of the power delivered by VDD and by each input source over the whole walk, and the power is that energy over 142.5 ns. The delay of a vector runs from the 50 % point of the first switching input to the last 50 % crossing of an output within the vector, so a glitch can only lengthen it. An output that should switch and does not, or that ends the vector on the wrong side of VDD/2, leaves the cell without a delay. PDP is the power times the worst delay over the 56 vectors after the first.

## Results with the ideal drive

Made by `python3 study/fa/run.py` from the runs build/study/fa/<candidate>_<point>_ideal and build/study/fa/threshold_<point>. T is the transistor count, and the least margin is over the candidate's restore nodes.

| candidate | point | wrong | flipped | out 1 (V) | out 0 (V) | swing_frac | least margin (V) | at node | T |
|---|---|---|---|---|---|---|---|---|---|
| s10t_paper | tt 25 C 1.20 V | 7 | 7 | 0.000 | 0.000 | 0.000 | -0.110 | sm | 18 |
| s10t_paper | ss 125 C 1.08 V | 7 | 6 | 0.000 | 0.003 | -0.003 | -0.092 | sm | 18 |
| s10t_paper | ff -40 C 1.32 V | 6 | 6 | 0.000 | 0.000 | 0.000 | -0.125 | sm | 18 |
| s10t_paper | tt -40 C 1.20 V | 7 | 7 | 0.000 | 0.000 | 0.000 | -0.064 | sm | 18 |
| s10t_paper | ss -40 C 1.08 V | 27 | 27 | 0.000 | 1.080 | -1.000 | -0.361 | sm | 18 |
| s10t_paper | tt 27 C 1.20 V | 7 | 7 | 0.000 | 0.000 | 0.000 | -0.111 | sm | 18 |
| s10t_restored | tt 25 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.555 | x | 25 |
| s10t_restored | ss 125 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.000 | +0.488 | x | 25 |
| s10t_restored | ff -40 C 1.32 V | 0 | 0 | 1.320 | 0.000 | 1.000 | +0.617 | x | 25 |
| s10t_restored | tt -40 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.570 | x | 25 |
| s10t_restored | ss -40 C 1.08 V | 8 | 8 | 0.000 | 1.080 | -1.000 | -0.545 | cm | 25 |
| s10t_restored | tt 27 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.555 | x | 25 |
| s10t_tg | tt 25 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.573 | x | 26 |
| s10t_tg | ss 125 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.000 | +0.526 | sm | 26 |
| s10t_tg | ff -40 C 1.32 V | 0 | 0 | 1.320 | 0.000 | 1.000 | +0.617 | x | 26 |
| s10t_tg | tt -40 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.577 | x | 26 |
| s10t_tg | ss -40 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.000 | +0.533 | cm | 26 |
| s10t_tg | tt 27 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.573 | x | 26 |
| s10t_tg_drawn | tt 25 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.581 | x | 26 |
| s10t_tg_drawn | ss 125 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.000 | +0.526 | sm | 26 |
| s10t_tg_drawn | ff -40 C 1.32 V | 0 | 0 | 1.320 | 0.000 | 1.000 | +0.636 | x | 26 |
| s10t_tg_drawn | tt -40 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.587 | x | 26 |
| s10t_tg_drawn | ss -40 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.000 | +0.531 | x | 26 |
| s10t_tg_drawn | tt 27 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.581 | x | 26 |
| fa_mirror | tt 25 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.585 | cb | 28 |
| fa_mirror | ss 125 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.000 | +0.525 | sb | 28 |
| fa_mirror | ff -40 C 1.32 V | 0 | 0 | 1.320 | 0.000 | 1.000 | +0.638 | cb | 28 |
| fa_mirror | tt -40 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.583 | cb | 28 |
| fa_mirror | ss -40 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.000 | +0.533 | sb | 28 |
| fa_mirror | tt 27 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.585 | cb | 28 |

| candidate | point | node | worst 1 (V) | worst 0 (V) | stage | stage Vth (V) | margin (V) |
|---|---|---|---|---|---|---|---|
| s10t_paper | tt 25 C 1.20 V | sm | 0.501 | 0.471 | buffer inverter | 0.611 | -0.110 |
| s10t_paper | tt 25 C 1.20 V | cm | 0.511 | 0.469 | buffer inverter | 0.611 | -0.100 |
| s10t_paper | ss 125 C 1.08 V | sm | 0.462 | 0.491 | buffer inverter | 0.554 | -0.092 |
| s10t_paper | ss 125 C 1.08 V | cm | 0.474 | 0.485 | buffer inverter | 0.554 | -0.080 |
| s10t_paper | ff -40 C 1.32 V | sm | 0.545 | 0.448 | buffer inverter | 0.670 | -0.125 |
| s10t_paper | ff -40 C 1.32 V | cm | 0.547 | 0.447 | buffer inverter | 0.670 | -0.124 |
| s10t_paper | tt -40 C 1.20 V | sm | 0.548 | 0.532 | buffer inverter | 0.612 | -0.064 |
| s10t_paper | tt -40 C 1.20 V | cm | 0.555 | 0.529 | buffer inverter | 0.612 | -0.056 |
| s10t_paper | ss -40 C 1.08 V | sm | 0.534 | 0.907 | buffer inverter | 0.547 | -0.361 |
| s10t_paper | ss -40 C 1.08 V | cm | 0.569 | 0.562 | buffer inverter | 0.547 | -0.016 |
| s10t_paper | tt 27 C 1.20 V | sm | 0.500 | 0.470 | buffer inverter | 0.611 | -0.111 |
| s10t_paper | tt 27 C 1.20 V | cm | 0.509 | 0.468 | buffer inverter | 0.611 | -0.102 |
| s10t_restored | tt 25 C 1.20 V | x | 1.200 | 0.000 | restorer | 0.555 | +0.555 |
| s10t_restored | tt 25 C 1.20 V | sm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_restored | tt 25 C 1.20 V | cm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_restored | ss 125 C 1.08 V | x | 1.080 | 0.000 | restorer | 0.488 | +0.488 |
| s10t_restored | ss 125 C 1.08 V | sm | 1.080 | 0.000 | buffer inverter | 0.554 | +0.526 |
| s10t_restored | ss 125 C 1.08 V | cm | 1.080 | 0.000 | buffer inverter | 0.554 | +0.526 |
| s10t_restored | ff -40 C 1.32 V | x | 1.320 | 0.000 | restorer | 0.617 | +0.617 |
| s10t_restored | ff -40 C 1.32 V | sm | 1.320 | 0.000 | buffer inverter | 0.670 | +0.650 |
| s10t_restored | ff -40 C 1.32 V | cm | 1.320 | 0.000 | buffer inverter | 0.670 | +0.650 |
| s10t_restored | tt -40 C 1.20 V | x | 1.200 | 0.000 | restorer | 0.570 | +0.570 |
| s10t_restored | tt -40 C 1.20 V | sm | 1.200 | 0.000 | buffer inverter | 0.612 | +0.588 |
| s10t_restored | tt -40 C 1.20 V | cm | 1.200 | 0.000 | buffer inverter | 0.612 | +0.588 |
| s10t_restored | ss -40 C 1.08 V | x | 0.518 | 0.000 | restorer | 0.508 | +0.009 |
| s10t_restored | ss -40 C 1.08 V | sm | 0.443 | 1.008 | buffer inverter | 0.547 | -0.462 |
| s10t_restored | ss -40 C 1.08 V | cm | 0.001 | 0.000 | buffer inverter | 0.547 | -0.545 |
| s10t_restored | tt 27 C 1.20 V | x | 1.200 | 0.000 | restorer | 0.555 | +0.555 |
| s10t_restored | tt 27 C 1.20 V | sm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_restored | tt 27 C 1.20 V | cm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_tg | tt 25 C 1.20 V | x | 1.200 | 0.000 | x inverter | 0.573 | +0.573 |
| s10t_tg | tt 25 C 1.20 V | sm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_tg | tt 25 C 1.20 V | cm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_tg | ss 125 C 1.08 V | x | 1.080 | 0.000 | x inverter | 0.528 | +0.528 |
| s10t_tg | ss 125 C 1.08 V | sm | 1.080 | 0.000 | buffer inverter | 0.554 | +0.526 |
| s10t_tg | ss 125 C 1.08 V | cm | 1.080 | 0.000 | buffer inverter | 0.554 | +0.526 |
| s10t_tg | ff -40 C 1.32 V | x | 1.320 | 0.000 | x inverter | 0.617 | +0.617 |
| s10t_tg | ff -40 C 1.32 V | sm | 1.320 | 0.000 | buffer inverter | 0.670 | +0.650 |
| s10t_tg | ff -40 C 1.32 V | cm | 1.320 | 0.000 | buffer inverter | 0.670 | +0.650 |
| s10t_tg | tt -40 C 1.20 V | x | 1.200 | 0.000 | x inverter | 0.577 | +0.577 |
| s10t_tg | tt -40 C 1.20 V | sm | 1.200 | 0.000 | buffer inverter | 0.612 | +0.588 |
| s10t_tg | tt -40 C 1.20 V | cm | 1.200 | 0.000 | buffer inverter | 0.612 | +0.588 |
| s10t_tg | ss -40 C 1.08 V | x | 1.080 | 0.000 | x inverter | 0.534 | +0.534 |
| s10t_tg | ss -40 C 1.08 V | sm | 1.080 | 0.000 | buffer inverter | 0.547 | +0.533 |
| s10t_tg | ss -40 C 1.08 V | cm | 1.080 | 0.000 | buffer inverter | 0.547 | +0.533 |
| s10t_tg | tt 27 C 1.20 V | x | 1.200 | 0.000 | x inverter | 0.573 | +0.573 |
| s10t_tg | tt 27 C 1.20 V | sm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_tg | tt 27 C 1.20 V | cm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_tg_drawn | tt 25 C 1.20 V | x | 1.200 | 0.000 | x inverter | 0.581 | +0.581 |
| s10t_tg_drawn | tt 25 C 1.20 V | sm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_tg_drawn | tt 25 C 1.20 V | cm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_tg_drawn | ss 125 C 1.08 V | x | 1.080 | 0.000 | x inverter | 0.527 | +0.527 |
| s10t_tg_drawn | ss 125 C 1.08 V | sm | 1.080 | 0.000 | buffer inverter | 0.554 | +0.526 |
| s10t_tg_drawn | ss 125 C 1.08 V | cm | 1.080 | 0.000 | buffer inverter | 0.554 | +0.526 |
| s10t_tg_drawn | ff -40 C 1.32 V | x | 1.320 | 0.000 | x inverter | 0.636 | +0.636 |
| s10t_tg_drawn | ff -40 C 1.32 V | sm | 1.320 | 0.000 | buffer inverter | 0.670 | +0.650 |
| s10t_tg_drawn | ff -40 C 1.32 V | cm | 1.320 | 0.000 | buffer inverter | 0.670 | +0.650 |
| s10t_tg_drawn | tt -40 C 1.20 V | x | 1.200 | 0.000 | x inverter | 0.587 | +0.587 |
| s10t_tg_drawn | tt -40 C 1.20 V | sm | 1.200 | 0.000 | buffer inverter | 0.612 | +0.588 |
| s10t_tg_drawn | tt -40 C 1.20 V | cm | 1.200 | 0.000 | buffer inverter | 0.612 | +0.588 |
| s10t_tg_drawn | ss -40 C 1.08 V | x | 1.080 | 0.000 | x inverter | 0.531 | +0.531 |
| s10t_tg_drawn | ss -40 C 1.08 V | sm | 1.080 | 0.000 | buffer inverter | 0.547 | +0.533 |
| s10t_tg_drawn | ss -40 C 1.08 V | cm | 1.080 | 0.000 | buffer inverter | 0.547 | +0.533 |
| s10t_tg_drawn | tt 27 C 1.20 V | x | 1.200 | 0.000 | x inverter | 0.581 | +0.581 |
| s10t_tg_drawn | tt 27 C 1.20 V | sm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_tg_drawn | tt 27 C 1.20 V | cm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| fa_mirror | tt 25 C 1.20 V | cb | 1.200 | 0.000 | sum stage | 0.615 | +0.585 |
| fa_mirror | tt 25 C 1.20 V | sb | 1.200 | 0.000 | SUM inverter | 0.613 | +0.587 |
| fa_mirror | ss 125 C 1.08 V | cb | 1.080 | 0.000 | COUT inverter | 0.555 | +0.525 |
| fa_mirror | ss 125 C 1.08 V | sb | 1.080 | 0.000 | SUM inverter | 0.555 | +0.525 |
| fa_mirror | ff -40 C 1.32 V | cb | 1.320 | 0.000 | sum stage | 0.682 | +0.638 |
| fa_mirror | ff -40 C 1.32 V | sb | 1.320 | 0.000 | SUM inverter | 0.674 | +0.646 |
| fa_mirror | tt -40 C 1.20 V | cb | 1.200 | 0.000 | sum stage | 0.617 | +0.583 |
| fa_mirror | tt -40 C 1.20 V | sb | 1.200 | 0.000 | SUM inverter | 0.614 | +0.586 |
| fa_mirror | ss -40 C 1.08 V | cb | 1.080 | 0.000 | COUT inverter | 0.547 | +0.533 |
| fa_mirror | ss -40 C 1.08 V | sb | 1.080 | 0.000 | SUM inverter | 0.547 | +0.533 |
| fa_mirror | tt 27 C 1.20 V | cb | 1.200 | 0.000 | sum stage | 0.615 | +0.585 |
| fa_mirror | tt 27 C 1.20 V | sb | 1.200 | 0.000 | SUM inverter | 0.613 | +0.587 |

## Results with the inv_1 drive

Made by `python3 study/fa/run.py` from the runs build/study/fa/<candidate>_<point>_inv_1 and build/study/fa/threshold_<point>.

| candidate | point | wrong | flipped | out 1 (V) | out 0 (V) | swing_frac | least margin (V) | at node | T | pin 1 (V) | pin 0 (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| s10t_paper | tt 25 C 1.20 V | 5 | 5 | 0.000 | 0.000 | 0.000 | -0.111 | sm | 18 | 1.200 | 0.000 |
| s10t_paper | ss 125 C 1.08 V | 6 | 5 | 0.000 | 0.006 | -0.005 | -0.094 | sm | 18 | 1.080 | 0.000 |
| s10t_paper | ff -40 C 1.32 V | 4 | 4 | 0.000 | 0.000 | 0.000 | -0.125 | sm | 18 | 1.320 | 0.000 |
| s10t_paper | tt -40 C 1.20 V | 6 | 5 | 0.000 | 0.000 | 0.000 | -0.065 | sm | 18 | 1.200 | 0.000 |
| s10t_paper | ss -40 C 1.08 V | 26 | 26 | 0.000 | 1.080 | -1.000 | -0.370 | sm | 18 | 1.080 | 0.000 |
| s10t_paper | tt 27 C 1.20 V | 5 | 5 | 0.000 | 0.000 | 0.000 | -0.112 | sm | 18 | 1.200 | 0.000 |
| s10t_restored | tt 25 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.555 | x | 25 | 1.200 | 0.000 |
| s10t_restored | ss 125 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.000 | +0.488 | x | 25 | 1.080 | 0.000 |
| s10t_restored | ff -40 C 1.32 V | 0 | 0 | 1.320 | 0.000 | 1.000 | +0.617 | x | 25 | 1.320 | 0.000 |
| s10t_restored | tt -40 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.570 | x | 25 | 1.200 | 0.000 |
| s10t_restored | ss -40 C 1.08 V | 8 | 8 | 0.000 | 1.080 | -1.000 | -0.545 | cm | 25 | 1.080 | 0.000 |
| s10t_restored | tt 27 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.555 | x | 25 | 1.200 | 0.000 |
| s10t_tg | tt 25 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.573 | x | 26 | 1.200 | 0.000 |
| s10t_tg | ss 125 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.000 | +0.526 | cm | 26 | 1.080 | 0.000 |
| s10t_tg | ff -40 C 1.32 V | 0 | 0 | 1.320 | 0.000 | 1.000 | +0.617 | x | 26 | 1.320 | 0.000 |
| s10t_tg | tt -40 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.577 | x | 26 | 1.200 | 0.000 |
| s10t_tg | ss -40 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.000 | +0.533 | cm | 26 | 1.080 | 0.000 |
| s10t_tg | tt 27 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.573 | x | 26 | 1.200 | 0.000 |
| s10t_tg_drawn | tt 25 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.581 | x | 26 | 1.200 | 0.000 |
| s10t_tg_drawn | ss 125 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.000 | +0.526 | cm | 26 | 1.080 | 0.000 |
| s10t_tg_drawn | ff -40 C 1.32 V | 0 | 0 | 1.320 | 0.000 | 1.000 | +0.636 | x | 26 | 1.320 | 0.000 |
| s10t_tg_drawn | tt -40 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.587 | x | 26 | 1.200 | 0.000 |
| s10t_tg_drawn | ss -40 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.000 | +0.531 | x | 26 | 1.080 | 0.000 |
| s10t_tg_drawn | tt 27 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.581 | x | 26 | 1.200 | 0.000 |
| fa_mirror | tt 25 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.585 | cb | 28 | 1.200 | 0.000 |
| fa_mirror | ss 125 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.000 | +0.525 | sb | 28 | 1.080 | 0.000 |
| fa_mirror | ff -40 C 1.32 V | 0 | 0 | 1.320 | 0.000 | 1.000 | +0.638 | cb | 28 | 1.320 | 0.000 |
| fa_mirror | tt -40 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.583 | cb | 28 | 1.200 | 0.000 |
| fa_mirror | ss -40 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.000 | +0.533 | sb | 28 | 1.080 | 0.000 |
| fa_mirror | tt 27 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.000 | +0.585 | cb | 28 | 1.200 | 0.000 |

| candidate | point | node | worst 1 (V) | worst 0 (V) | stage | stage Vth (V) | margin (V) |
|---|---|---|---|---|---|---|---|
| s10t_paper | tt 25 C 1.20 V | sm | 0.500 | 0.472 | buffer inverter | 0.611 | -0.111 |
| s10t_paper | tt 25 C 1.20 V | cm | 0.510 | 0.470 | buffer inverter | 0.611 | -0.101 |
| s10t_paper | ss 125 C 1.08 V | sm | 0.461 | 0.493 | buffer inverter | 0.554 | -0.094 |
| s10t_paper | ss 125 C 1.08 V | cm | 0.472 | 0.487 | buffer inverter | 0.554 | -0.082 |
| s10t_paper | ff -40 C 1.32 V | sm | 0.546 | 0.449 | buffer inverter | 0.670 | -0.125 |
| s10t_paper | ff -40 C 1.32 V | cm | 0.547 | 0.447 | buffer inverter | 0.670 | -0.123 |
| s10t_paper | tt -40 C 1.20 V | sm | 0.547 | 0.533 | buffer inverter | 0.612 | -0.065 |
| s10t_paper | tt -40 C 1.20 V | cm | 0.554 | 0.530 | buffer inverter | 0.612 | -0.058 |
| s10t_paper | ss -40 C 1.08 V | sm | 0.533 | 0.917 | buffer inverter | 0.547 | -0.370 |
| s10t_paper | ss -40 C 1.08 V | cm | 0.567 | 0.562 | buffer inverter | 0.547 | -0.016 |
| s10t_paper | tt 27 C 1.20 V | sm | 0.499 | 0.470 | buffer inverter | 0.611 | -0.112 |
| s10t_paper | tt 27 C 1.20 V | cm | 0.508 | 0.468 | buffer inverter | 0.611 | -0.103 |
| s10t_restored | tt 25 C 1.20 V | x | 1.200 | 0.000 | restorer | 0.555 | +0.555 |
| s10t_restored | tt 25 C 1.20 V | sm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_restored | tt 25 C 1.20 V | cm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_restored | ss 125 C 1.08 V | x | 1.080 | 0.000 | restorer | 0.488 | +0.488 |
| s10t_restored | ss 125 C 1.08 V | sm | 1.080 | 0.000 | buffer inverter | 0.554 | +0.526 |
| s10t_restored | ss 125 C 1.08 V | cm | 1.080 | 0.000 | buffer inverter | 0.554 | +0.526 |
| s10t_restored | ff -40 C 1.32 V | x | 1.320 | 0.000 | restorer | 0.617 | +0.617 |
| s10t_restored | ff -40 C 1.32 V | sm | 1.320 | 0.000 | buffer inverter | 0.670 | +0.650 |
| s10t_restored | ff -40 C 1.32 V | cm | 1.320 | 0.000 | buffer inverter | 0.670 | +0.650 |
| s10t_restored | tt -40 C 1.20 V | x | 1.200 | 0.000 | restorer | 0.570 | +0.570 |
| s10t_restored | tt -40 C 1.20 V | sm | 1.200 | 0.000 | buffer inverter | 0.612 | +0.588 |
| s10t_restored | tt -40 C 1.20 V | cm | 1.200 | 0.000 | buffer inverter | 0.612 | +0.588 |
| s10t_restored | ss -40 C 1.08 V | x | 0.517 | 0.000 | restorer | 0.508 | +0.009 |
| s10t_restored | ss -40 C 1.08 V | sm | 0.445 | 1.012 | buffer inverter | 0.547 | -0.465 |
| s10t_restored | ss -40 C 1.08 V | cm | 0.001 | 0.000 | buffer inverter | 0.547 | -0.545 |
| s10t_restored | tt 27 C 1.20 V | x | 1.200 | 0.000 | restorer | 0.555 | +0.555 |
| s10t_restored | tt 27 C 1.20 V | sm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_restored | tt 27 C 1.20 V | cm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_tg | tt 25 C 1.20 V | x | 1.200 | 0.000 | x inverter | 0.573 | +0.573 |
| s10t_tg | tt 25 C 1.20 V | sm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_tg | tt 25 C 1.20 V | cm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_tg | ss 125 C 1.08 V | x | 1.080 | 0.000 | x inverter | 0.528 | +0.528 |
| s10t_tg | ss 125 C 1.08 V | sm | 1.080 | 0.000 | buffer inverter | 0.554 | +0.526 |
| s10t_tg | ss 125 C 1.08 V | cm | 1.080 | 0.000 | buffer inverter | 0.554 | +0.526 |
| s10t_tg | ff -40 C 1.32 V | x | 1.320 | 0.000 | x inverter | 0.617 | +0.617 |
| s10t_tg | ff -40 C 1.32 V | sm | 1.320 | 0.000 | buffer inverter | 0.670 | +0.650 |
| s10t_tg | ff -40 C 1.32 V | cm | 1.320 | 0.000 | buffer inverter | 0.670 | +0.650 |
| s10t_tg | tt -40 C 1.20 V | x | 1.200 | 0.000 | x inverter | 0.577 | +0.577 |
| s10t_tg | tt -40 C 1.20 V | sm | 1.200 | 0.000 | buffer inverter | 0.612 | +0.588 |
| s10t_tg | tt -40 C 1.20 V | cm | 1.200 | 0.000 | buffer inverter | 0.612 | +0.588 |
| s10t_tg | ss -40 C 1.08 V | x | 1.080 | 0.000 | x inverter | 0.534 | +0.534 |
| s10t_tg | ss -40 C 1.08 V | sm | 1.080 | 0.000 | buffer inverter | 0.547 | +0.533 |
| s10t_tg | ss -40 C 1.08 V | cm | 1.080 | 0.000 | buffer inverter | 0.547 | +0.533 |
| s10t_tg | tt 27 C 1.20 V | x | 1.200 | 0.000 | x inverter | 0.573 | +0.573 |
| s10t_tg | tt 27 C 1.20 V | sm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_tg | tt 27 C 1.20 V | cm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_tg_drawn | tt 25 C 1.20 V | x | 1.200 | 0.000 | x inverter | 0.581 | +0.581 |
| s10t_tg_drawn | tt 25 C 1.20 V | sm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_tg_drawn | tt 25 C 1.20 V | cm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_tg_drawn | ss 125 C 1.08 V | x | 1.080 | 0.000 | x inverter | 0.527 | +0.527 |
| s10t_tg_drawn | ss 125 C 1.08 V | sm | 1.080 | 0.000 | buffer inverter | 0.554 | +0.526 |
| s10t_tg_drawn | ss 125 C 1.08 V | cm | 1.080 | 0.000 | buffer inverter | 0.554 | +0.526 |
| s10t_tg_drawn | ff -40 C 1.32 V | x | 1.320 | 0.000 | x inverter | 0.636 | +0.636 |
| s10t_tg_drawn | ff -40 C 1.32 V | sm | 1.320 | 0.000 | buffer inverter | 0.670 | +0.650 |
| s10t_tg_drawn | ff -40 C 1.32 V | cm | 1.320 | 0.000 | buffer inverter | 0.670 | +0.650 |
| s10t_tg_drawn | tt -40 C 1.20 V | x | 1.200 | 0.000 | x inverter | 0.587 | +0.587 |
| s10t_tg_drawn | tt -40 C 1.20 V | sm | 1.200 | 0.000 | buffer inverter | 0.612 | +0.588 |
| s10t_tg_drawn | tt -40 C 1.20 V | cm | 1.200 | 0.000 | buffer inverter | 0.612 | +0.588 |
| s10t_tg_drawn | ss -40 C 1.08 V | x | 1.080 | 0.000 | x inverter | 0.531 | +0.531 |
| s10t_tg_drawn | ss -40 C 1.08 V | sm | 1.080 | 0.000 | buffer inverter | 0.547 | +0.533 |
| s10t_tg_drawn | ss -40 C 1.08 V | cm | 1.080 | 0.000 | buffer inverter | 0.547 | +0.533 |
| s10t_tg_drawn | tt 27 C 1.20 V | x | 1.200 | 0.000 | x inverter | 0.581 | +0.581 |
| s10t_tg_drawn | tt 27 C 1.20 V | sm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| s10t_tg_drawn | tt 27 C 1.20 V | cm | 1.200 | 0.000 | buffer inverter | 0.611 | +0.589 |
| fa_mirror | tt 25 C 1.20 V | cb | 1.200 | 0.000 | sum stage | 0.615 | +0.585 |
| fa_mirror | tt 25 C 1.20 V | sb | 1.200 | 0.000 | SUM inverter | 0.613 | +0.587 |
| fa_mirror | ss 125 C 1.08 V | cb | 1.080 | 0.000 | COUT inverter | 0.555 | +0.525 |
| fa_mirror | ss 125 C 1.08 V | sb | 1.080 | 0.000 | SUM inverter | 0.555 | +0.525 |
| fa_mirror | ff -40 C 1.32 V | cb | 1.320 | 0.000 | sum stage | 0.682 | +0.638 |
| fa_mirror | ff -40 C 1.32 V | sb | 1.320 | 0.000 | SUM inverter | 0.674 | +0.646 |
| fa_mirror | tt -40 C 1.20 V | cb | 1.200 | 0.000 | sum stage | 0.617 | +0.583 |
| fa_mirror | tt -40 C 1.20 V | sb | 1.200 | 0.000 | SUM inverter | 0.614 | +0.586 |
| fa_mirror | ss -40 C 1.08 V | cb | 1.080 | 0.000 | COUT inverter | 0.547 | +0.533 |
| fa_mirror | ss -40 C 1.08 V | sb | 1.080 | 0.000 | SUM inverter | 0.547 | +0.533 |
| fa_mirror | tt 27 C 1.20 V | cb | 1.200 | 0.000 | sum stage | 0.615 | +0.585 |
| fa_mirror | tt 27 C 1.20 V | sb | 1.200 | 0.000 | SUM inverter | 0.613 | +0.587 |

## Power and delay

Made by `python3 study/fa/run.py` from the runs build/study/fa/<candidate>_tt_27_ideal.

| candidate | VDD energy (fJ) | input energy (fJ) | power (uW) | worst delay (ps) | at | PDP (fJ) |
|---|---|---|---|---|---|---|
| s10t_paper | 1273 | 50 | 9.29 | none | cout ends vector 17 on the wrong side of VDD/2 | none |
| s10t_restored | 1621 | 100 | 12.07 | 462 | SUM in 111 from 101 | 5.58 |
| s10t_tg | 1334 | 99 | 10.06 | 381 | SUM in 100 from 110 | 3.83 |
| s10t_tg_drawn | 1456 | 137 | 11.18 | 363 | SUM in 100 from 110 | 4.06 |
| fa_mirror | 1539 | 58 | 11.21 | 326 | SUM in 001 from 011 | 3.65 |

## Findings

s10t_tg, s10t_tg_drawn and fa_mirror hold every point with both drives. No vector settles outside 10 % of its rail, swing_frac is at least 1.000, and the least restore margin is 0.525 V.

s10t_paper loses a threshold at both mux outputs and fails at every point with both drives. The ideal drive gives 7 wrong vectors at tt 25 C 1.20 V, 7 at ss 125 C 1.08 V, 6 at ff -40 C 1.32 V, 7 at tt -40 C 1.20 V, 27 at ss -40 C 1.08 V and 7 at tt 27 C 1.20 V. At tt 27 C 1.20 V the wrong vectors are in the rows 011 and 111 (ABC), which are 110 and 111 in the C B A order of Table I. At B=CI=1 only the pass NMOS drive x, which reaches 0.782 V, and the mux NMOS gated by x passes the 1 of A or CI with a second threshold loss, so sm settles at 0.500 V against the buffer inverter's 0.611 V. Above VDD - Vtn nothing drives x, so each entry into these rows keeps what the vector before left on x and the mux outputs, and only some of the 14 entries fail. None of the entries from B=CI=0, where the PMOS pair leaves x at VDD, fails. The PMOS side of each mux passes a 0 only down to about a PMOS threshold (0.470 V at sm), which the buffer still reads as a 0. At ss -40 C 1.08 V x stops at 0.544 V and 27 of the 57 vectors are wrong, in the rows 001, 010, 011, 100, 101, 110 and 111. Finding 1 in the first round of the project's design review gives 4 and 29 wrong vectors at these two points with 2 fF loads, from a run that is not recorded. This bench has 20 fF behind the buffers and a different step limit, and we have not traced the difference further.

s10t_restored holds 5 of the six points and fails at ss -40 C 1.08 V with both drives. At ss -40 C 1.08 V its 8 wrong vectors are exactly the 8 entries into B=CI=1 from a vector with x at 0. There only the pass NMOS raise x, to 0.518 V, which is +0.009 V from the restorer's threshold of 0.508 V. The restorer's output xb then stops at 0.873 V instead of falling to ground, so the keeper hardly conducts and x never reaches VDD. With x and xb both near the middle the transmission-gate muxes pass nothing firmly, and sm and cm end with margins down to -0.545 V. Entered from B=CI=0, x keeps the full 1 of the PMOS pair and the keeper holds it. The restorer's threshold cannot go much lower, since an inverter does not switch below the NMOS threshold, and at this point that lies close to the NMOS-passed 1. This is the case of the second review's finding 11.

With the inv_1 drive every pin settles within 0.4 mV of VDD (s10t_restored at ss -40 C 1.08 V) and 0.4 mV of ground (s10t_paper at ss 125 C 1.08 V). None of these cells has a ratioed path from a pin to a rail, unlike the 3T XOR, so the pins carry almost no current between edges. The count of wrong vectors changes with the drive only for s10t_paper at tt 25 C 1.20 V (7 to 5), s10t_paper at ss 125 C 1.08 V (7 to 6), s10t_paper at ff -40 C 1.32 V (6 to 4), s10t_paper at tt -40 C 1.20 V (7 to 6), s10t_paper at ss -40 C 1.08 V (27 to 26) and s10t_paper at tt 27 C 1.20 V (7 to 5). That cell's x and mux outputs float in some states and keep the charge of the vector before, so its count can change with the input edges.

At tt 27 C 1.2 V the least PDP is fa_mirror's, 3.65 fJ with 28 transistors. s10t_restored has 5.58 fJ (12.07 uW, 462 ps). s10t_tg has 3.83 fJ (10.06 uW, 381 ps). s10t_tg_drawn has 4.06 fJ (11.18 uW, 363 ps). The input sources supply at most 9 % of a cell's energy over the walk. s10t_paper has no delay, because an output ends a vector on the wrong side of VDD/2. Its power is still given.

## Sizing

Made by `python3 study/fa/run.py` from the runs build/study/fa/sizing/s10t_tg_s<NN>_<point>_<drive> and build/study/fa/sizing/threshold_<point>, where s<NN> is the sizing point. The groups scale the widths given above, rounded to 5 nm and held at 0.15 um or more. A sizing point fails where any run of it has a wrong vector or a margin that is not positive, and it holds only once all twelve runs are in.

The sweep takes s10t_tg because it is the restored variant that holds every point with both drives. Its four groups get the multipliers in the table on the widths above (the semi-inverter stays at 1). Each of the 36 sizing points is simulated at tt 27 C 1.2 V with the ideal drive, for its PDP, and at ss -40 C 1.08 V with both drives, and 36 of them pass those three runs. Taken in order of PDP, those are then simulated at the other four points with both drives until one holds every point. The first one checked holds. The others are marked "not checked" in the table. The chosen point is s20 (steering core 2, restorer 1, muxes 1, buffers 1): 3.40 fJ from 10.35 uW and 329 ps, against 3.83 fJ at the starting widths. Its least margin at ss -40 C 1.08 V is +0.533 V. The mirror adder has 3.65 fJ (11.21 uW, 326 ps) with 28 transistors at its own widths, which were not swept. The steering core sits at the highest value swept, so wider devices there may lower the PDP further. The restorer and muxes sit at the lowest value swept.

| sizing point | steering core | restorer | muxes | buffers | power (uW) | worst delay (ps) | PDP (fJ) | least ss -40 C margin (V) | every point |
|---|---|---|---|---|---|---|---|---|---|
| s01 | 1 | 1 | 1 | 0.5 | 9.08 | 447 | 4.06 | +0.534 | not checked |
| s02 | 1 | 1 | 1 | 1 | 10.06 | 381 | 3.83 | +0.533 | not checked |
| s03 | 1 | 1 | 1 | 1.5 | 10.98 | 367 | 4.03 | +0.533 | not checked |
| s04 | 1 | 1 | 1.5 | 0.5 | 9.58 | 475 | 4.56 | +0.534 | not checked |
| s05 | 1 | 1 | 1.5 | 1 | 10.74 | 406 | 4.36 | +0.533 | not checked |
| s06 | 1 | 1 | 1.5 | 1.5 | 11.81 | 390 | 4.60 | +0.533 | not checked |
| s07 | 1 | 1 | 2 | 0.5 | 10.12 | 505 | 5.10 | +0.534 | not checked |
| s08 | 1 | 1 | 2 | 1 | 11.40 | 435 | 4.95 | +0.533 | not checked |
| s09 | 1 | 1 | 2 | 1.5 | 12.67 | 417 | 5.28 | +0.533 | not checked |
| s10 | 1 | 2 | 1 | 0.5 | 9.38 | 478 | 4.48 | +0.533 | not checked |
| s11 | 1 | 2 | 1 | 1 | 10.42 | 412 | 4.29 | +0.533 | not checked |
| s12 | 1 | 2 | 1 | 1.5 | 11.40 | 398 | 4.54 | +0.533 | not checked |
| s13 | 1 | 2 | 1.5 | 0.5 | 9.87 | 505 | 4.98 | +0.533 | not checked |
| s14 | 1 | 2 | 1.5 | 1 | 11.05 | 436 | 4.82 | +0.533 | not checked |
| s15 | 1 | 2 | 1.5 | 1.5 | 12.20 | 420 | 5.12 | +0.533 | not checked |
| s16 | 1 | 2 | 2 | 0.5 | 10.36 | 533 | 5.53 | +0.533 | not checked |
| s17 | 1 | 2 | 2 | 1 | 11.64 | 464 | 5.40 | +0.533 | not checked |
| s18 | 1 | 2 | 2 | 1.5 | 12.95 | 446 | 5.77 | +0.533 | not checked |
| s19 | 2 | 1 | 1 | 0.5 | 9.34 | 400 | 3.73 | +0.534 | not checked |
| **s20** | 2 | 1 | 1 | 1 | 10.35 | 329 | 3.40 | +0.533 | holds |
| s21 | 2 | 1 | 1 | 1.5 | 11.27 | 310 | 3.50 | +0.533 | not checked |
| s22 | 2 | 1 | 1.5 | 0.5 | 9.80 | 417 | 4.08 | +0.534 | not checked |
| s23 | 2 | 1 | 1.5 | 1 | 10.93 | 343 | 3.75 | +0.533 | not checked |
| s24 | 2 | 1 | 1.5 | 1.5 | 12.01 | 322 | 3.87 | +0.533 | not checked |
| s25 | 2 | 1 | 2 | 0.5 | 10.29 | 434 | 4.47 | +0.534 | not checked |
| s26 | 2 | 1 | 2 | 1 | 11.53 | 359 | 4.14 | +0.533 | not checked |
| s27 | 2 | 1 | 2 | 1.5 | 12.74 | 340 | 4.33 | +0.533 | not checked |
| s28 | 2 | 2 | 1 | 0.5 | 9.59 | 417 | 4.00 | +0.533 | not checked |
| s29 | 2 | 2 | 1 | 1 | 10.63 | 346 | 3.68 | +0.533 | not checked |
| s30 | 2 | 2 | 1 | 1.5 | 11.59 | 328 | 3.80 | +0.533 | not checked |
| s31 | 2 | 2 | 1.5 | 0.5 | 10.02 | 433 | 4.34 | +0.533 | not checked |
| s32 | 2 | 2 | 1.5 | 1 | 11.17 | 359 | 4.01 | +0.533 | not checked |
| s33 | 2 | 2 | 1.5 | 1.5 | 12.28 | 338 | 4.15 | +0.533 | not checked |
| s34 | 2 | 2 | 2 | 0.5 | 10.48 | 449 | 4.71 | +0.533 | not checked |
| s35 | 2 | 2 | 2 | 1 | 11.73 | 374 | 4.39 | +0.533 | not checked |
| s36 | 2 | 2 | 2 | 1.5 | 12.96 | 352 | 4.56 | +0.533 | not checked |

Widths at s20:

| candidate | group | NMOS | PMOS | NMOS W (um) | PMOS W (um) |
|---|---|---|---|---|---|
| s10t_tg | steering core | 3 | 3 | 0.3 | 0.52 |
| s10t_tg | restorer | 1 | 1 | 0.15 | 0.26 |
| s10t_tg | semi-inverter | 1 | 1 | 0.15 | 0.26 |
| s10t_tg | muxes | 4 | 4 | 0.15 | 0.26 |
| s10t_tg | buffers | 4 | 4 | 0.3, 0.36 | 0.52, 0.62 |

## s20 at the layout's widths

s10t_tg_drawn is s20 as the layout draws it. Its 26 devices, their names and their widths are those of the layout's netlist of FAS10_1, and they connect exactly as in s10t_tg. A diffusion contact needs 0.30 um of Activ (Cnt.a 0.16 um plus twice Cnt.c 0.07 um), so the generator floors every narrower device to that width. Against s20 that widens 12 devices (6 NMOS from 0.15 um and 6 PMOS from 0.26 um), all of them in the restorer, semi-inverter and muxes. The layout also draws Mcout_buf2_p and Msum_buf2_p at 0.625 um, where s20 has 0.62 um. Every other width equals s20's. Over the six points with both drives the drawn cell has 0 wrong vectors and s20 has 0, and the drawn cell holds every point. Its least margin at ss -40 C 1.08 V is +0.531 V against +0.533 V for s20. At tt 27 C 1.2 V it takes 11.18 uW against 10.35 uW (+8 %), its worst delay is 363 ps (SUM in 100 from 110) against 329 ps (SUM in 100 from 110), and its PDP is 4.06 fJ against 3.40 fJ (+19 %). That is above the mirror adder's 3.65 fJ from the run build/study/fa/fa_mirror_tt_27_ideal, against which s20 has -7 % and the drawn cell +11 %. The drawn cell's figures come from the runs build/study/fa/s10t_tg_drawn_<point>_<drive> with the thresholds of build/study/fa/threshold_<point>, and those of s20 from the runs build/study/fa/sizing/s10t_tg_s20_<point>_<drive> with the thresholds of build/study/fa/sizing/threshold_<point>, all made by `python3 study/fa/run.py`.

| cell | runs | wrong vectors | points failed | least ss -40 C margin (V) | power (uW) | worst delay (ps) | PDP (fJ) |
|---|---|---|---|---|---|---|---|
| s20 | build/study/fa/sizing/s10t_tg_s20_<point>_<drive> | 0 | 0 | +0.533 | 10.35 | 329 | 3.40 |
| s10t_tg_drawn | build/study/fa/s10t_tg_drawn_<point>_<drive> | 0 | 0 | +0.531 | 11.18 | 363 | 4.06 |

This study is on the schematic, with no layout parasitics. The drawn cell is to be confirmed on the extracted layout, and leakage and area are not measured here.

## Reproduction

`python3 study/fa/run.py` writes one deck per run under build/study/fa/ (a folder per candidate, point and drive, threshold_<point> for the DC sweeps, and the same under sizing/ for the sweep), runs ngspice in each with the kit's .spiceinit, PDK set to ihp-sg13g2 and one thread, at most three runs at once, and then writes this report. It needs PDK_ROOT in the environment. The settling window, rail checks, threshold sweep and file reader are those of study/xor/measure.py, imported as they are. That module takes two inputs, one output and one restore node, so the three-input levels, the per-stage margins, the delay and the energy are in study/fa/fa_measure.py. The netlist, measurement and selection code has its tests in study/fa/test_fa_circuits.py, test_fa_measure.py and test_fa_run.py (`python3 -m pytest study/fa`).
