* vce case: a cell in the form of an extracted netlist, subcircuit only
.subckt core VCC VSS INP OUTP
X0 OUTP VCC cap_cmim l=8.7u w=8.7u
X1 VCC OUTP VSS rppd l=0.81u w=4u b=0
X7 VSS VSS VSS VSS npn13g2 nx=1
XQ3 OUTP INP ex1 VSS npn13g2 nx=2
Cw0 OUTP ex1 1.4e-15
.ends
