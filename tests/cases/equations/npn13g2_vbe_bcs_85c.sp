npn13G2 VBE at VCE = 1 V, hbt_bcs, 85 C, self-heating on
.lib cornerHBT.lib hbt_bcs
VC1 c1 0 dc 1
VC2 c2 0 dc 1
VB b 0 dc 0.85
X1 c1 b 0 0 npn13G2 Nx=1
X2 c2 b 0 0 npn13G2 Nx=2
.temp 85
.control
set num_threads = 1
dc VB 0.75 1.0 0.1m
let ic1 = -i(VC1)
let ic2 = -i(VC2)
wrdata vbe_sweep.data ic1 ic2
quit
.endc
.end
