* a transient that ngspice gives up on part way: an ideal comparator that flips its own RC input
B1 b 0 V = v(a) < 0.5 ? 1 : 0
R1 b a 1k
C1 a 0 1p
.control
tran 1p 20n 0 1p uic
wrdata pattern.txt v(a)
.endc
.end
