* FA_1 pattern bench: restored output swing and con, sn margins
* Vectors are A B CI: 000 001 000 010 000 011 000 100 000 101 000 110 000 111
* 001 010 001 011 001 100 001 101 001 110 001 111 010 011 010 100 010 101 010 110
* 010 111 011 100 011 101 011 110 011 111 100 101 100 110 100 111 101 110 101 111
* 110 111 000, 2.5 ns each, so every ordered pair of distinct vectors occurs once.
* benches/restore.py reads the waveforms that the control block writes and prints
* the figures.

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* inputs: inverted ramps through the kit's weakest inverter
VAN an 0 PWL(0 {vdd} 17.5n {vdd} 17.625n 0 20n 0 20.125n {vdd} 22.5n {vdd} 22.625n 0 25n 0 25.125n {vdd}
+ 27.5n {vdd} 27.625n 0 30n 0 30.125n {vdd} 32.5n {vdd} 32.625n 0 35n 0 35.125n {vdd} 47.5n {vdd} 47.625n 0
+ 50n 0 50.125n {vdd} 52.5n {vdd} 52.625n 0 55n 0 55.125n {vdd} 57.5n {vdd} 57.625n 0 60n 0 60.125n {vdd}
+ 62.5n {vdd} 62.625n 0 65n 0 65.125n {vdd} 72.5n {vdd} 72.625n 0 75n 0 75.125n {vdd} 77.5n {vdd} 77.625n 0
+ 80n 0 80.125n {vdd} 82.5n {vdd} 82.625n 0 85n 0 85.125n {vdd} 87.5n {vdd} 87.625n 0 90n 0 90.125n {vdd}
+ 92.5n {vdd} 92.625n 0 95n 0 95.125n {vdd} 97.5n {vdd} 97.625n 0 100n 0 100.125n {vdd} 102.5n {vdd}
+ 102.625n 0 105n 0 105.125n {vdd} 107.5n {vdd} 107.625n 0 140n 0 140.125n {vdd})
VBN bn 0 PWL(0 {vdd} 7.5n {vdd} 7.625n 0 10n 0 10.125n {vdd} 12.5n {vdd} 12.625n 0 15n 0 15.125n {vdd}
+ 27.5n {vdd} 27.625n 0 30n 0 30.125n {vdd} 32.5n {vdd} 32.625n 0 35n 0 35.125n {vdd} 37.5n {vdd} 37.625n 0
+ 40n 0 40.125n {vdd} 42.5n {vdd} 42.625n 0 45n 0 45.125n {vdd} 57.5n {vdd} 57.625n 0 60n 0 60.125n {vdd}
+ 62.5n {vdd} 62.625n 0 72.5n 0 72.625n {vdd} 75n {vdd} 75.125n 0 77.5n 0 77.625n {vdd} 80n {vdd} 80.125n 0
+ 92.5n 0 92.625n {vdd} 95n {vdd} 95.125n 0 97.5n 0 97.625n {vdd} 100n {vdd} 100.125n 0 110n 0 110.125n {vdd}
+ 117.5n {vdd} 117.625n 0 120n 0 120.125n {vdd} 122.5n {vdd} 122.625n 0 125n 0 125.125n {vdd} 127.5n {vdd}
+ 127.625n 0 130n 0 130.125n {vdd} 132.5n {vdd} 132.625n 0 140n 0 140.125n {vdd})
VCIN cin 0 PWL(0 {vdd} 2.5n {vdd} 2.625n 0 5n 0 5.125n {vdd} 12.5n {vdd} 12.625n 0 15n 0 15.125n {vdd}
+ 22.5n {vdd} 22.625n 0 25n 0 25.125n {vdd} 32.5n {vdd} 32.625n 0 37.5n 0 37.625n {vdd} 40n {vdd} 40.125n 0
+ 47.5n 0 47.625n {vdd} 50n {vdd} 50.125n 0 57.5n 0 57.625n {vdd} 60n {vdd} 60.125n 0 65n 0 65.125n {vdd}
+ 67.5n {vdd} 67.625n 0 70n 0 70.125n {vdd} 77.5n {vdd} 77.625n 0 80n 0 80.125n {vdd} 87.5n {vdd} 87.625n 0
+ 92.5n 0 92.625n {vdd} 95n {vdd} 95.125n 0 102.5n 0 102.625n {vdd} 105n {vdd} 105.125n 0 110n 0
+ 110.125n {vdd} 112.5n {vdd} 112.625n 0 115n 0 115.125n {vdd} 122.5n {vdd} 122.625n 0 127.5n 0 127.625n {vdd}
+ 130n {vdd} 130.125n 0 135n 0 135.125n {vdd} 137.5n {vdd} 137.625n 0 140n 0 140.125n {vdd})
XDRIVEA a an vdd vss sg13g2_inv_1
XDRIVEB b bn vdd vss sg13g2_inv_1
XDRIVECI ci cin vdd vss sg13g2_inv_1

* cell under test
XDUT a b ci sum cout vdd vss FA_1
CSUM sum vss 20f
CCOUT cout vss 20f

* output inverter thresholds
* One copy has con and sn forced from the sweep, so the COUT and SUM inverters
* see nothing else. Its inputs sit at 111, where con and sn are low anyway, so
* the copy does not fight the force during the transient.
VSWEEP sweep 0 0
XINV vdd vdd vdd suminv coutinv vdd vss FA_1
EFORCECON xinv.con 0 sweep 0 {vdd}
EFORCESN xinv.sn 0 sweep 0 {vdd}

* sum-bar stage threshold on con
* Every side state but 000 and 111 turns off both series stacks and leaves the
* stage an inverter of con. Each copy's threshold is where its sn equals its
* con, and restore.py takes the worst of the six.
XSIDE001 vss vss vdd sum001 cout001 vdd vss FA_1
XSIDE010 vss vdd vss sum010 cout010 vdd vss FA_1
XSIDE011 vss vdd vdd sum011 cout011 vdd vss FA_1
XSIDE100 vdd vss vss sum100 cout100 vdd vss FA_1
XSIDE101 vdd vss vdd sum101 cout101 vdd vss FA_1
XSIDE110 vdd vdd vss sum110 cout110 vdd vss FA_1
EFORCE001 xside001.con 0 sweep 0 {vdd}
EFORCE010 xside010.con 0 sweep 0 {vdd}
EFORCE011 xside011.con 0 sweep 0 {vdd}
EFORCE100 xside100.con 0 sweep 0 {vdd}
EFORCE101 xside101.con 0 sweep 0 {vdd}
EFORCE110 xside110.con 0 sweep 0 {vdd}

* Gear integration, because the trapezoidal rule stops the transient with a
* timestep too small at the slow corner when the forced copies are in the deck
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 142.5n 0 5p
wrdata pattern.txt v(vdd) v(an) v(bn) v(cin) v(sum) v(cout) v(xdut.con) v(xdut.sn)
dc VSWEEP 0 1 1m
wrdata threshold.txt v(xinv.con) v(coutinv) v(xinv.sn) v(suminv)
+ v(xside001.con) v(xside001.sn) v(xside010.con) v(xside010.sn) v(xside011.con) v(xside011.sn)
+ v(xside100.con) v(xside100.sn) v(xside101.con) v(xside101.sn) v(xside110.con) v(xside110.sn)
.endc
.end
