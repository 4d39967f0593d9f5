vce case: two devices in one cell
.subckt pair c1 c2 e1
XQA c1 b e1 0 npn13G2 Nx=1
XQB c2 b 0 0 npn13G2 Nx=2 m=2
.ends pair
XDUT ca cb ea pair
.end
