vce case: a follower without npn13G2
.subckt follower in out vss
XM1 out in vss vss sg13_hv_nmos w=1u l=0.45u
XQ1 vss in out vss npn13G2l Nx=1
.ends
XF a b 0 follower
R1 a 0 1k
.end
