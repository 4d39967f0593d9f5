V1 in 0 1
XQ1 in in 0 0 npn13G3 Nx=1 le=0.9e-6 we=0.07e-6
C1 in 0 1p
