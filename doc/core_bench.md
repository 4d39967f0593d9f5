# doubler_core testbench

The core testbench `benches/core_tran.sp` drives `doubler_core` with an ideal quadrature signal at fin = 5 GHz and measures the 2·fin swing at the mixer load. The sign-off runs it on the extracted netlist at the five corners of the specification. The project row `core_swing` holds the swing to at least 180 mVpp, which is the thesis target at the mixer output (-20 dBm at the DUT plus 6 dB of matching loss).

## Testbench

| Item | Setting |
| --- | --- |
| LO drive | -1 dBm differential at LOP and LON (0.3985 V differential amplitude), DC level VDD - 0.29 V |
| IF drive | the same amplitude at IFP and IFN, 90° behind the LO, DC level VDD - 1.29 V |
| drive start | amplitude swells linearly over 4 fin periods from the balanced operating point |
| tail bias | VTAIL from a diode-connected npn13G2 (Nx = 2) over a 150 Ω rppd of the tail resistor's geometry (w = 4 um, l = 2.05 um), fed with 2 mA |
| load | 5 kΩ from each output to VDD - 0.14 V, standing for the output follower input |
| supply | VCC_SW from an ideal source at the corner VDD |
| time grid | 64 points a period, 20 settling periods, then two windows of 16 periods |

The post step `tuttle.measure` reads the differential output and the supply current on the uniform grid. It takes the coherent bins of fin and 2·fin in each of the two windows without a window function, and it fails the run if the 2·fin power of the two windows differs by more than 0.05 dB. The figures come from the later window. A 2·fin amplitude below 1 mV in the later window fails the run as a dead output, and below 1 mV in the earlier window only as a run that has not settled.

| Figure | Meaning |
| --- | --- |
| `swing_mvpp` | peak-to-peak differential swing of the 2·fin tone at the load |
| `hd1_dbc` | 2·fin tone over the fin residue |
| `idd_ma` | mean current drawn from VCC_SW |
| `window_db` | 2·fin power of the later window over the earlier one |
| `vce_max_v` | largest VCE of any npn13G2 over the run, from `vce.raw` and the VCE checker |

The drive swells from a balanced start because of the npn13G2 self-heating. A drive that starts at its peak puts the whole tail current through one side of the quad in the initial operating point, and the self-heating then leaks a slow differential drift into the fin bin, which recovers with a time constant near 11.5 ns. The schematic read hd1 as 36.6 dBc in that case and about 100 dBc with the balanced start, while the 2·fin power of the two windows agreed within 0.002 dB in both cases. The window comparison does not read the fin bin, which is listed as `tuttle:measure:fin_settling`.

The deck asks for a 3.125 ps step, but ngspice does not place its own time points on that grid, so `linearize` interpolates every sample. On the tt run of commit bf4ad54 this reads the swing 0.034 dB low (274.67 mVpp against 275.74 mVpp on the raw points, hd1 59.39 against 59.41 dBc). The error is on the safe side for the swing row and grows with frequency, so it is listed as `tuttle:bench:grid_interpolation` for the benches of release 2.

## Results

The figures below come from `signoff run signoff/xband_source.toml` (run by `make test`) on the extracted netlist of the layout that `tuttle.layout.generate` writes at commit 1dc8b05. The hd1 column of commit bf4ad54 is given for comparison.

| Corner | swing_mvpp | hd1_dbc | hd1_dbc at bf4ad54 | idd_ma | window_db |
| --- | --- | --- | --- | --- | --- |
| tt | 252.8 | 72.9 | 59.4 | 3.964 | 0.00012 |
| slow_hot | 222.3 | 71.7 | 60.4 | 3.901 | 0.00016 |
| slow_cold | 235.6 | 70.8 | 58.0 | 3.924 | 0.00010 |
| fast_hot | 262.0 | 76.0 | 62.5 | 4.012 | 0.00020 |
| fast_cold | 279.5 | 74.8 | 60.4 | 4.007 | 0.00011 |

The schematic gives 282.5 mVpp and 101.4 dBc at tt (`signoff sim signoff/xband_source.toml core_tran --schematic --corner tt` at commit 1dc8b05). The extracted layout loses 0.96 dB of swing to the 37 fF of wiring on each output net, and the remaining capacitance asymmetry of the routing sets the fin residue near 73 dBc (see the layout report).

## Results with the sized values

At commit e760f64 the core holds the values of `tuttle size` (RL of 71.9 Ω with a 110 fF shunt in place of 70.0 Ω and 115 fF, and RD of 200.4 Ω in place of 199.2 Ω, from the kit's models at tt). `make test` gave the figures below on the extracted netlist.

| Corner | swing_mvpp | vce_max_v |
| --- | --- | --- |
| tt | 259.2 | 1.2787 |
| slow_hot | 228.0 | 1.2791 |
| slow_cold | 241.6 | 1.2796 |
| fast_hot | 268.4 | 1.2774 |
| fast_cold | 286.2 | 1.2782 |

Commit d3ac4ff added the extrinsic base-collector and substrate junctions of npn13G2 and the output follower input to the level chain (Accuracy study, section What limits the prediction), and the sizer moved RL to 75.2 Ω with a 107 fF shunt. The CI run of commit aac92f9 (`.ci/run` on a clean clone) gave the figures below on the extracted netlist.

| Corner | swing_mvpp | vce_max_v |
| --- | --- | --- |
| tt | 267.6 | 1.2786 |
| slow_hot | 235.3 | 1.2790 |
| slow_cold | 249.2 | 1.2795 |
| fast_hot | 277.6 | 1.2774 |
| fast_cold | 295.8 | 1.2782 |

## Hand calculation at tt

The swing at tt is compared with a hand calculation of the hard-switched Gilbert cell.

| Quantity | Value |
| --- | --- |
| RD, from the rppd model at w = 2 um, l = 1.27 um | 199.2 Ω |
| 1/gm of each transconductor half at 2 mA (nf = 1.018) | 13.2 Ω |
| re of each half, two Nx = 1 units of 28.5 Ω | 14.3 Ω |
| signal current i = 0.3985 V / (RD + 2/gm + 2·re) | 1.568 mA |
| differential collector current 2·i | 3.137 mA |
| 2·fin part with a hard-switched quad, 8/(3π) of it | 2.663 mA |
| load, 70.0 Ω in parallel with 5 kΩ | 69.0 Ω |
| load pole at 10 GHz with 113.5 fF of cmim | 0.897 |
| 2·fin swing, 2 × 2.663 mA × 69.0 Ω × 0.897 | 330 mVpp |

The simulated schematic swing of 282.5 mVpp lies 1.35 dB below this estimate. The estimate is an upper bound, because the -1 dBm LO does not switch the quad completely and the transconductor is driven to 78 % of its tail current, where it compresses. The agreement is close enough to catch a factor of 2 in the measurement or a swap of fin and 2·fin.

## Run times

Each corner run was timed on a copy of its sign-off run folder at commit 1dc8b05, with `ngspice -b run.sp` on one thread and the post step on the saved data, each held to one core with `taskset`.

| Corner | ngspice (s) | post step (s) |
| --- | --- | --- |
| tt | 1.25 | 0.14 |
| slow_hot | 1.20 | 0.12 |
| slow_cold | 0.94 | 0.18 |
| fast_hot | 1.68 | 0.18 |
| fast_cold | 1.14 | 0.13 |

Each run is bounded by its stop time of 52 fin periods (10.4 ns) and its fixed step of 3.125 ps (3,329 points after `linearize`), and the bench has a time-out of 2 minutes. The five runs take 7.0 core-seconds together (6.2 s of ngspice and 0.7 s of post steps). The same runs were recorded at 2.3 to 3.0 s each at commit bf4ad54, so the times vary by about a factor of two between runs of the same deck on this machine. A whole `make test` took 35 s on 8 cores at commit 1dc8b05, the three layout faults included. On a clean clone of commit 5dfe501 with an empty HOME and a copy of shared/ beside it, `.ci/run` took 99 s when held to two cores with `taskset -c 0,1`, installs and faults included. The same run on a clean clone of commit a616064, with the sizer tests and the VCE post step of core_tran, took 100 s.
