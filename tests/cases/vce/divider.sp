vce case: an npn13G2 between two resistor dividers

* At t = 1 ms the supply peaks at 3 V. The collector divider gives
* 3 V * 2k / (1k + 2k) = 2.0 V and the emitter divider 3 V * 1k / (4k + 1k) = 0.6 V,
* so VCE = 1.4 V at 1 ms. The base is tied to the emitter and the device carries
* only leakage. The supply ramps over 1 ms to keep the charging current of the
* junctions out of the result.

.lib cornerHBT.lib hbt_typ
.option seed=1

.subckt divider_cell top bottom
RC1 top c 1k
RC2 c bottom 2k
RE1 top e 4k
RE2 e bottom 1k
XQ c e e bottom npn13G2 Nx=2
.ends divider_cell

VS supply 0 pwl(0 0 1m 3 2m 1.5)
XCELL supply 0 divider_cell m=2

.control
set num_threads = 1
tran 10u 2m 0 10u
write vce.raw v(xcell.c) v(xcell.e)
.endc

.end
