* FAS10_1 at typ_1p20V_25C: energy, leakage and input capacitance at slew 0.3294 ns, load 0.0648 pF
.lib cornerMOSlv.lib mos_tt
.include FAS10_1.spice
.temp 25

* supplies
vdd vdd 0 1.2
vss vss 0 0

* cell under test
* Slot k starts at 1 + 5k ns, its edge 0.05 ns later, and its window runs 3.543 ns as the Liberty's does
* (0.05 ns lead, 0.549 ns ramp for 0.3294 ns from 20 to 80%, 1 ns, 30 ns/pF of load).
* 0 CI rise, 1 CI fall (A B low), 2 B rise, 3 CI rise, 4 CI fall, 5 A rise, 6 CI rise, 7 CI fall,
* 8 B fall, 9 CI rise, 10 CI fall
va a 0 pwl(0 0 26.05n 0 26.599n 1.2)
vb b 0 pwl(0 0 11.05n 0 11.599n 1.2 41.05n 1.2 41.599n 0)
vci ci 0 pwl(0 0 1.05n 0 1.599n 1.2 6.05n 1.2 6.599n 0
+ 16.05n 0 16.599n 1.2 21.05n 1.2 21.599n 0
+ 31.05n 0 31.599n 1.2 36.05n 1.2 36.599n 0
+ 46.05n 0 46.599n 1.2 51.05n 1.2 51.599n 0)
xdut a b ci sum cout vdd vss FAS10_1
csum sum 0 0.0648p
ccout cout 0 0.0648p

* leakage copy with CI high
* Its inputs never move, so its currents stay at the transient's operating point throughout.
vdd_high vdd_high 0 1.2
vci_high ci_high 0 1.2
xhigh 0 0 ci_high sum_high cout_high vdd_high 0 FAS10_1

.tran 1p 56n 0 10p

* leakage, !A&!B&!CI before the first edge and !A&!B&CI on the copy
.meas tran i_vdd_low avg i(vdd) from=0 to=1n
.meas tran i_vdd_high avg i(vdd_high) from=0 to=1n
.meas tran i_ci_high avg i(vci_high) from=0 to=1n

* arc CI to SUM when !A&!B
.meas tran q_vdd_rise integ i(vdd) from=1n to=4.543n
.meas tran q_vdd_fall integ i(vdd) from=6n to=9.543n
.meas tran e_ci_rise integ par('-v(ci)*i(vci)') from=1n to=4.543n
.meas tran e_ci_fall integ par('-v(ci)*i(vci)') from=6n to=9.543n
.meas tran sum_rise_end find v(sum) at=4.543n
.meas tran sum_fall_end find v(sum) at=9.543n
.meas tran cout_peak max v(cout) from=1n to=9.543n

* CI charge in each side state
.meas tran q_ci_rise_00 integ i(vci) from=1n to=4.543n
.meas tran q_ci_fall_00 integ i(vci) from=6n to=9.543n
.meas tran q_ci_rise_01 integ i(vci) from=16n to=19.543n
.meas tran q_ci_fall_01 integ i(vci) from=21n to=24.543n
.meas tran q_ci_rise_11 integ i(vci) from=31n to=34.543n
.meas tran q_ci_fall_11 integ i(vci) from=36n to=39.543n
.meas tran q_ci_rise_10 integ i(vci) from=46n to=49.543n
.meas tran q_ci_fall_10 integ i(vci) from=51n to=54.543n

.end
