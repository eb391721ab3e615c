* XNOR2_1 pattern bench: restored output swing and nd margin
* Vectors are AB: 00 01 00 11 00 10 01 11 01 10 11 10 00, 2.5 ns each, so every
* ordered pair of distinct vectors occurs once. benches/restore.py reads the
* waveforms that the control block writes and prints the figures.

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* inputs: inverted ramps through the kit's weakest inverter
VAN an 0 PWL(0 {vdd} 7.5n {vdd} 7.625n 0 10n 0 10.125n {vdd} 12.5n {vdd} 12.625n 0
+ 15n 0 15.125n {vdd} 17.5n {vdd} 17.625n 0 20n 0 20.125n {vdd} 22.5n {vdd} 22.625n 0
+ 30n 0 30.125n {vdd})
VBN bn 0 PWL(0 {vdd} 2.5n {vdd} 2.625n 0 5n 0 5.125n {vdd} 7.5n {vdd} 7.625n 0
+ 10n 0 10.125n {vdd} 15n {vdd} 15.125n 0 22.5n 0 22.625n {vdd} 25n {vdd} 25.125n 0
+ 27.5n 0 27.625n {vdd})
XDRIVEA a an vdd vss sg13g2_inv_1
XDRIVEB b bn vdd vss sg13g2_inv_1

* cell under test
XDUT a b y vdd vss XNOR2_1
CY y vss 20f

* OAI21 threshold
* Copies of the cell have nd forced from one sweep, one copy for each side state
* that leaves the OAI21 an inverter of nd (A|B = 1). The threshold is where a
* copy's Y equals its nd, and restore.py takes the worst of the three.
VSWEEP sweep 0 0
XSIDE01 vss vdd y01 vdd vss XNOR2_1
XSIDE10 vdd vss y10 vdd vss XNOR2_1
XSIDE11 vdd vdd y11 vdd vss XNOR2_1
EFORCE01 xside01.nd 0 sweep 0 {vdd}
EFORCE10 xside10.nd 0 sweep 0 {vdd}
EFORCE11 xside11.nd 0 sweep 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 32.5n 0 5p
wrdata pattern.txt v(vdd) v(an) v(bn) v(y) v(xdut.nd)
dc VSWEEP 0 1 1m
wrdata threshold.txt v(xside01.nd) v(y01) v(xside10.nd) v(y10) v(xside11.nd) v(y11)
.endc
.end
