V1 vdd 0 {vdd}
XR1 vdd mid 0 rppd w=1e-6 l=10e-6
XR2 mid 0 0 rppd w=1e-6 l=10e-6
XC1 mid 0 cap_cmim w=5e-6 l=5e-6
I1 vdd base 100u
XQ1 base base 0 0 npn13G2 Nx=1 le=0.9e-6 we=0.07e-6
XM1 drain mid 0 0 sg13_hv_nmos w=1e-6 l=0.45e-6
XM2 drain drain vdd vdd sg13_hv_pmos w=1e-6 l=0.45e-6
