* ngshared test: 1 kOhm charging 1 nF from a 1 V step
v1 in 0 pulse(0 1 0 1n 1n 1 2)
r1 in out 1k
c1 out 0 1n
.end
