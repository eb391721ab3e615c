* trial
VDD vdd 0 {vdd}
VSS vss 0 0
VS sweep 0 0
XT00 vss vss y00 vdd vss XOR2_1
EF00 xt00.nx 0 sweep 0 {vdd}
XT01 vss vdd y01 vdd vss XOR2_1
EF01 xt01.nx 0 sweep 0 {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VS 0 1 0.001
wrdata dc.txt v(xt00.nx) v(y00) v(xt01.nx) v(y01)
.endc
.end
