vce case: a cell that the netlist does not define
XDUT vcc 0 a b doubler_core
XQ1 vcc a b 0 npn13G2
.end
