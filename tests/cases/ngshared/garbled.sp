* ngshared test: a deck ngspice refuses
r1 in out
c1 out 0 1n 2n 3n
.subckt
.end
