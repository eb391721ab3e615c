# XOR2_1 and XNOR2_1 topology study

We want the smallest XOR2 and XNOR2 that give full swing at every corner, and we settle the topology on the schematic before any layout. Six candidates are simulated at five PVT points with two input drives. Every figure in this report comes from one run of `python3 study/xor/run.py` (ngspice 45 with the PSP models of the kit's cornerMOSlv.lib), which also writes this file. The run is that of commit 1122d65, which added this file, and the report has not changed since.

## Candidates

| candidate | function | structure | T | restore node | stage fed by it | stage states (AB) |
|---|---|---|---|---|---|---|
| xor_static | XOR | NOR2 into AOI21 | 10 | nx | AOI21 | 00, 01, 10 |
| xnor_static | XNOR | NAND2 into OAI21 | 10 | nd | OAI21 | 01, 10, 11 |
| xor_4t | XOR | 4T XNOR core, one inverter | 6 | x | inverter | none |
| xnor_4t | XNOR | 4T XNOR core, two inverters | 8 | x | inverter | none |
| xnor_3t | XNOR | 3T XOR core, one inverter | 5 | x | inverter | none |
| xor_3t | XOR | 3T XOR core, two inverters | 7 | x | inverter | none |

Every length is 0.13 um. The static candidates are a NOR2 or NAND2 feeding a complex gate, so every node is driven to a rail. The 4T core ("Two New Low Power High Performance Full Adders with Minimum Gates", Section IV.A) has NMOS pass devices, gate A passing B and gate B passing A to x, and two series PMOS from VDD with gates A and B. Node x is XNOR(A,B), and at A=B=1 the NMOS pass devices carry the 1, so it stops about a threshold below VDD. The table in that section places the degraded level at CB=00, but with this wiring 00 pulls x up through the PMOS pair to VDD.

The 3T core follows Section IV.B of the same paper. The PMOS with its gate on A passes B to x, the PMOS with its gate on B passes A to x, and the NMOS has its gate on A, its drain on x and its source on VSS. The paper states that at A=1, B=0 the output comes from ratio logic and a high current flows from input A to ground. This wiring does that, because the B-gated PMOS passes A=1 while the A-gated NMOS pulls x to VSS. With the NMOS source on B instead, that state would connect A to B and not to ground, and at A=B=1 x would get a degraded 1 where XOR needs a 0. x is XOR(A,B), ratioed at A=1, B=0 and a PMOS threshold above ground at A=B=0.

Source and drain areas are left at zero on the instance lines, so the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits apply their own pre-layout estimates.

## Testbench

The inputs step through the walk 00 01 00 11 00 10 01 11 01 10 11 10 00, which covers all 12 ordered pairs of distinct input vectors exactly once. Each vector lasts 2.5 ns and every input edge is a 125 ps linear ramp. The output Y carries 20 fF. The transient uses a 10 ps maximum step and saves only Y, the restore node and, with the inv_1 drive, the pins A and B.

| point | model section | temperature | VDD |
|---|---|---|---|
| tt_25 | mos_tt | 25 C | 1.20 V |
| ss_125 | mos_ss | 125 C | 1.08 V |
| ff_m40 | mos_ff | -40 C | 1.32 V |
| tt_m40 | mos_tt | -40 C | 1.20 V |
| ss_m40 | mos_ss | -40 C | 1.08 V |

With the ideal drive the PWL sources sit on A and B. With the inv_1 drive each pin is the output of a kit sg13g2_inv_1 instance from the kit's standard-cell SPICE netlist, fed by a PWL source of the opposite sense with the same 125 ps edges. The pin columns give the worst level at A or B in that case.

The settled value of a node in a vector is its worst sample over the last 5 % (125 ps) of the vector, the least where the function says 1 and the greatest where it says 0. All 13 vectors are counted, the first one starting from the operating point. A vector is wrong when Y settles more than 10 % of VDD from the correct rail, and flipped (a subset) when it is on the wrong side of VDD/2. Worst 1 and worst 0 are classified by the function of the node, not by the level seen, so a node stuck at the wrong rail shows up as a worst 1 near 0 V.

The stage threshold is the point where output equals input in a DC sweep (0.5 mV steps) of the stage the restore node feeds, simulated alone at the same point. The AOI21 is swept with AB at 00, 01 and 10, and the OAI21 with AB at 01, 10 and 11, the states in which they invert the restore node. The margin is min(worst 1 - Vth, Vth - worst 0) at the restore node, and for the complex gates the table gives the state with the smallest margin. swing_frac is (worst 1 - worst 0) / VDD at Y.

## Results with the ideal drive

Made by `python3 study/xor/run.py` from the runs build/study/xor/<candidate>_<point>_ideal and build/study/xor/threshold_<point>. T is the transistor count.

| candidate | point | wrong | flipped | Y 1 (V) | Y 0 (V) | restore 1 (V) | restore 0 (V) | stage Vth (V) | margin (V) | swing_frac | T |
|---|---|---|---|---|---|---|---|---|---|---|---|
| xor_static | tt 25 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.200 | 0.000 | 0.644 | +0.556 | 1.000 | 10 |
| xor_static | ss 125 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.080 | 0.000 | 0.583 | +0.497 | 1.000 | 10 |
| xor_static | ff -40 C 1.32 V | 0 | 0 | 1.320 | 0.000 | 1.320 | 0.000 | 0.711 | +0.609 | 1.000 | 10 |
| xor_static | tt -40 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.200 | 0.000 | 0.641 | +0.559 | 1.000 | 10 |
| xor_static | ss -40 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.080 | 0.000 | 0.563 | +0.517 | 1.000 | 10 |
| xnor_static | tt 25 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.200 | 0.000 | 0.580 | +0.580 | 1.000 | 10 |
| xnor_static | ss 125 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.080 | 0.000 | 0.522 | +0.522 | 1.000 | 10 |
| xnor_static | ff -40 C 1.32 V | 0 | 0 | 1.320 | 0.000 | 1.320 | 0.000 | 0.638 | +0.638 | 1.000 | 10 |
| xnor_static | tt -40 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.200 | 0.000 | 0.586 | +0.586 | 1.000 | 10 |
| xnor_static | ss -40 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.080 | 0.000 | 0.528 | +0.528 | 1.000 | 10 |
| xor_4t | tt 25 C 1.20 V | 0 | 0 | 1.200 | 0.037 | 0.730 | 0.000 | 0.613 | +0.117 | 0.969 | 6 |
| xor_4t | ss 125 C 1.08 V | 2 | 2 | 1.080 | 0.555 | 0.624 | 0.000 | 0.555 | +0.069 | 0.486 | 6 |
| xor_4t | ff -40 C 1.32 V | 0 | 0 | 1.320 | 0.005 | 0.906 | 0.000 | 0.674 | +0.233 | 0.996 | 6 |
| xor_4t | tt -40 C 1.20 V | 2 | 0 | 1.200 | 0.332 | 0.687 | 0.000 | 0.614 | +0.074 | 0.723 | 6 |
| xor_4t | ss -40 C 1.08 V | 2 | 2 | 1.080 | 1.049 | 0.548 | 0.000 | 0.547 | +0.001 | 0.028 | 6 |
| xnor_4t | tt 25 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 0.771 | 0.000 | 0.613 | +0.158 | 1.000 | 8 |
| xnor_4t | ss 125 C 1.08 V | 0 | 0 | 1.079 | 0.000 | 0.629 | 0.000 | 0.555 | +0.074 | 0.999 | 8 |
| xnor_4t | ff -40 C 1.32 V | 0 | 0 | 1.320 | 0.000 | 0.914 | 0.000 | 0.674 | +0.241 | 1.000 | 8 |
| xnor_4t | tt -40 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 0.720 | 0.000 | 0.614 | +0.107 | 1.000 | 8 |
| xnor_4t | ss -40 C 1.08 V | 2 | 2 | 0.000 | 0.000 | 0.538 | 0.000 | 0.547 | -0.009 | 0.000 | 8 |
| xnor_3t | tt 25 C 1.20 V | 3 | 3 | 1.163 | 1.200 | 0.248 | 0.489 | 0.613 | -0.365 | -0.031 | 5 |
| xnor_3t | ss 125 C 1.08 V | 4 | 3 | 0.640 | 1.080 | 0.223 | 0.464 | 0.555 | -0.332 | -0.407 | 5 |
| xnor_3t | ff -40 C 1.32 V | 3 | 3 | 1.315 | 1.319 | 0.367 | 0.441 | 0.674 | -0.307 | -0.003 | 5 |
| xnor_3t | tt -40 C 1.20 V | 4 | 3 | 0.904 | 1.200 | 0.236 | 0.537 | 0.614 | -0.378 | -0.247 | 5 |
| xnor_3t | ss -40 C 1.08 V | 4 | 4 | 0.038 | 1.080 | 0.176 | 0.544 | 0.547 | -0.371 | -0.964 | 5 |
| xor_3t | tt 25 C 1.20 V | 3 | 3 | 0.000 | 0.000 | 0.248 | 0.445 | 0.613 | -0.365 | 0.000 | 7 |
| xor_3t | ss 125 C 1.08 V | 3 | 3 | 0.000 | 0.000 | 0.223 | 0.440 | 0.555 | -0.332 | 0.000 | 7 |
| xor_3t | ff -40 C 1.32 V | 3 | 3 | 0.000 | 0.000 | 0.367 | 0.430 | 0.674 | -0.307 | 0.000 | 7 |
| xor_3t | tt -40 C 1.20 V | 3 | 3 | 0.000 | 0.000 | 0.236 | 0.501 | 0.614 | -0.378 | 0.000 | 7 |
| xor_3t | ss -40 C 1.08 V | 4 | 4 | 0.000 | 1.080 | 0.176 | 0.557 | 0.547 | -0.371 | -1.000 | 7 |

## Results with the inv_1 drive

Made by `python3 study/xor/run.py` from the runs build/study/xor/<candidate>_<point>_inv_1 and build/study/xor/threshold_<point>.

| candidate | point | wrong | flipped | Y 1 (V) | Y 0 (V) | restore 1 (V) | restore 0 (V) | stage Vth (V) | margin (V) | swing_frac | T | pin 1 (V) | pin 0 (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| xor_static | tt 25 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.200 | 0.000 | 0.644 | +0.556 | 1.000 | 10 | 1.200 | 0.000 |
| xor_static | ss 125 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.080 | 0.000 | 0.583 | +0.497 | 1.000 | 10 | 1.080 | 0.000 |
| xor_static | ff -40 C 1.32 V | 0 | 0 | 1.320 | 0.000 | 1.320 | 0.000 | 0.711 | +0.609 | 1.000 | 10 | 1.320 | 0.000 |
| xor_static | tt -40 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.200 | 0.000 | 0.641 | +0.559 | 1.000 | 10 | 1.200 | 0.000 |
| xor_static | ss -40 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.080 | 0.000 | 0.563 | +0.517 | 1.000 | 10 | 1.080 | 0.000 |
| xnor_static | tt 25 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.200 | 0.000 | 0.580 | +0.580 | 1.000 | 10 | 1.200 | 0.000 |
| xnor_static | ss 125 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.080 | 0.000 | 0.522 | +0.522 | 1.000 | 10 | 1.080 | 0.000 |
| xnor_static | ff -40 C 1.32 V | 0 | 0 | 1.320 | 0.000 | 1.320 | 0.000 | 0.638 | +0.638 | 1.000 | 10 | 1.320 | 0.000 |
| xnor_static | tt -40 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 1.200 | 0.000 | 0.586 | +0.586 | 1.000 | 10 | 1.200 | 0.000 |
| xnor_static | ss -40 C 1.08 V | 0 | 0 | 1.080 | 0.000 | 1.080 | 0.000 | 0.528 | +0.528 | 1.000 | 10 | 1.080 | 0.000 |
| xor_4t | tt 25 C 1.20 V | 0 | 0 | 1.200 | 0.041 | 0.728 | 0.000 | 0.613 | +0.115 | 0.966 | 6 | 1.200 | 0.000 |
| xor_4t | ss 125 C 1.08 V | 2 | 2 | 1.080 | 0.570 | 0.624 | 0.000 | 0.555 | +0.069 | 0.473 | 6 | 1.080 | 0.000 |
| xor_4t | ff -40 C 1.32 V | 0 | 0 | 1.320 | 0.005 | 0.906 | 0.000 | 0.674 | +0.232 | 0.996 | 6 | 1.320 | 0.000 |
| xor_4t | tt -40 C 1.20 V | 2 | 0 | 1.200 | 0.344 | 0.687 | 0.000 | 0.614 | +0.073 | 0.713 | 6 | 1.200 | 0.000 |
| xor_4t | ss -40 C 1.08 V | 2 | 2 | 1.080 | 1.051 | 0.548 | 0.000 | 0.547 | +0.001 | 0.027 | 6 | 1.080 | 0.000 |
| xnor_4t | tt 25 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 0.770 | 0.000 | 0.613 | +0.157 | 1.000 | 8 | 1.200 | 0.000 |
| xnor_4t | ss 125 C 1.08 V | 0 | 0 | 1.079 | 0.000 | 0.626 | 0.000 | 0.555 | +0.071 | 0.999 | 8 | 1.080 | 0.000 |
| xnor_4t | ff -40 C 1.32 V | 0 | 0 | 1.320 | 0.000 | 0.914 | 0.000 | 0.674 | +0.240 | 1.000 | 8 | 1.320 | 0.000 |
| xnor_4t | tt -40 C 1.20 V | 0 | 0 | 1.200 | 0.000 | 0.720 | 0.000 | 0.614 | +0.106 | 1.000 | 8 | 1.200 | 0.000 |
| xnor_4t | ss -40 C 1.08 V | 2 | 2 | 0.000 | 0.000 | 0.537 | 0.000 | 0.547 | -0.009 | 0.000 | 8 | 1.080 | 0.000 |
| xnor_3t | tt 25 C 1.20 V | 3 | 3 | 1.159 | 1.200 | 0.203 | 0.490 | 0.613 | -0.410 | -0.034 | 5 | 1.123 | 0.000 |
| xnor_3t | ss 125 C 1.08 V | 4 | 3 | 0.627 | 1.080 | 0.188 | 0.465 | 0.555 | -0.367 | -0.420 | 5 | 1.018 | 0.000 |
| xnor_3t | ff -40 C 1.32 V | 3 | 3 | 1.315 | 1.320 | 0.291 | 0.441 | 0.674 | -0.383 | -0.004 | 5 | 1.228 | 0.000 |
| xnor_3t | tt -40 C 1.20 V | 4 | 3 | 0.892 | 1.200 | 0.193 | 0.537 | 0.614 | -0.421 | -0.256 | 5 | 1.125 | 0.000 |
| xnor_3t | ss -40 C 1.08 V | 4 | 4 | 0.036 | 1.080 | 0.150 | 0.545 | 0.547 | -0.397 | -0.966 | 5 | 1.026 | 0.000 |
| xor_3t | tt 25 C 1.20 V | 3 | 3 | 0.000 | 0.000 | 0.203 | 0.446 | 0.613 | -0.410 | 0.000 | 7 | 1.123 | 0.000 |
| xor_3t | ss 125 C 1.08 V | 3 | 3 | 0.000 | 0.000 | 0.188 | 0.442 | 0.555 | -0.367 | 0.000 | 7 | 1.018 | 0.000 |
| xor_3t | ff -40 C 1.32 V | 3 | 3 | 0.000 | 0.000 | 0.291 | 0.430 | 0.674 | -0.383 | 0.000 | 7 | 1.228 | 0.000 |
| xor_3t | tt -40 C 1.20 V | 3 | 3 | 0.000 | 0.000 | 0.193 | 0.502 | 0.614 | -0.421 | 0.000 | 7 | 1.125 | 0.000 |
| xor_3t | ss -40 C 1.08 V | 4 | 4 | 0.000 | 1.080 | 0.150 | 0.557 | 0.547 | -0.397 | -1.000 | 7 | 1.026 | 0.000 |

## Findings

xor_static and xnor_static hold every point with both drives. No vector settles outside 10 % of its rail, swing_frac is at least 1.000, and the restore margin is at least 0.497 V.

xor_4t loses a threshold at x, which reaches only 0.730 V for a 1 at tt 25 C 1.20 V, against the inverter threshold of 0.613 V. It fails at ss 125 C 1.08 V, tt -40 C 1.20 V and ss -40 C 1.08 V with both drives. At each of these points the margin is still positive (+0.069, +0.074 and +0.001 V), but Y had not reached its rail at the end of the vector and was still moving by up to 0.037 V over the last 125 ps. x settles 0.259 V above VDD at tt -40 C 1.20 V in the 11 vector entered from 00. There no device drives it, and coupling from the rising inputs has lifted it.

xnor_4t loses a threshold at x, which reaches only 0.771 V for a 1 at tt 25 C 1.20 V, against the inverter threshold of 0.613 V. It fails at ss -40 C 1.08 V with both drives. At ss -40 C 1.08 V the margin is negative (-0.009 V). x settles 0.259 V above VDD at tt -40 C 1.20 V in the 11 vector entered from 00. There no device drives it, and coupling from the rising inputs has lifted it.

xnor_3t loses a threshold at x, which reaches only 0.248 V for a 1 and falls only to 0.489 V for a 0 at tt 25 C 1.20 V, against the inverter threshold of 0.613 V. It fails at every point with both drives. The margin is negative at every point, down to -0.378 V. x settles at -0.130 V at ss -40 C 1.08 V in the 00 vector entered from 11, held there by charge and leakage after coupling from the falling inputs.

xor_3t loses a threshold at x, which reaches only 0.248 V for a 1 and falls only to 0.445 V for a 0 at tt 25 C 1.20 V, against the inverter threshold of 0.613 V. It fails at every point with both drives. The margin is negative at every point, down to -0.378 V. x settles at -0.130 V at ss -40 C 1.08 V in the 00 vector entered from 11, held there by charge and leakage after coupling from the falling inputs.

With the inv_1 drive, xor_static, xnor_static, xor_4t and xnor_4t load the driver only while switching. The driver settles to its rails and their worst levels move by at most 0.015 V from the ideal drive. xnor_3t and xor_3t draw DC current from the A pin at A=1, B=0, which holds the inv_1 output 92 mV below VDD at ff -40 C 1.32 V. At tt 25 C 1.20 V the ratioed 1 at x drops from 0.248 V to 0.203 V.

This study covers logic levels only. Delay, power, leakage and the layout area are not measured here, and the transistor count is the only size figure.

## Reproduction

`python3 study/xor/run.py` writes one deck per run under build/study/xor/ (a folder per candidate, point and drive, plus threshold_<point> for the DC sweeps), runs ngspice in each with the kit's .spiceinit, PDK set to ihp-sg13g2 and one thread, at most three runs at once, and then writes this report. It needs PDK_ROOT in the environment. The measurement code has its tests in study/xor/test_measure.py (`python3 -m pytest study/xor`).
