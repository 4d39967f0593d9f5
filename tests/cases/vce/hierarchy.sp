vce case: nested cells, continuation lines, comments and mixed case
.global vcc

* a pair under a cell of its own
.SUBCKT Pair IN OUT TAIL
XQa OUT IN Mid 0 npn13G2 Nx=1 le=0.9e-6
+ we=0.07e-6 m=2
* a comment between the lines of a statement
xqb mid in tail gnd NPN13G2 nx = 2 ; the second device
XQc VCC IN mid 0 npn13g2
R1 mid 0 1k
.ends pair

.subckt stage a b
xp1 a b c pair m=3
XR c 0 0 rppd w=1u l=1u
.ends

xtop n1 n2 stage m=2
XQ0 n1 n2 gnd 0 npn13g2

.control
tran 1n 10n
write vce.raw
xgraph vce.xg v(n1)
.endc

.end
XQlost n1 n2 0 0 npn13g2
