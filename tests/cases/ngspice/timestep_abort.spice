V1 in 0 pulse(0 1 0.5n 1a 1a 1n 2n)
R1 in out 1
C1 out 0 1p
B1 out 0 I = 'v(in) > 0.5 ? 1e6*(v(out)-0.3)^3 : 0'
