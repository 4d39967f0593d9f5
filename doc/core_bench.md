# doubler_core testbench

The core testbench `benches/core_tran.sp` drives `doubler_core` at fin = 5 GHz with the LO and IF that the level chain gives at its bases at tt, and measures the 2·fin swing at OUTP and OUTN, the output follower bases behind the fin high-pass. `tuttle render` writes the deck from the design file, so the drive and the load follow every sizing. The sign-off runs it on the extracted netlist at the five corners of the specification, and with 40 mismatch samples at tt. The project row `core_swing` holds the swing to at least 180 mVpp, which is the thesis target at the mixer output (-20 dBm at the DUT plus 6 dB of matching loss).

## Testbench

The drive and the load come from the table `[core_bench]` of the design file, which `tuttle.chain.core_bench` fills from the level chain at tt and 5 GHz with the ATE at the stated drive (Sizer and schematic check, section LO drive). The values below are those of commit 80eebb9. The same drive is applied at every corner.

| Item | Setting |
| --- | --- |
| LO drive | differential peak amplitude `lo_v` (0.3106 V) at LOP and LON, DC level VDD − `lo_below_v` (0.2587 V) |
| IF drive | differential peak amplitude `if_v` (0.3212 V) at IFP and IFN, leading the LO by `if_phase_deg` (90.3479°), DC level VDD − `if_below_v` (1.1095 V) |
| drive start | amplitude swells linearly over 4 fin periods from the balanced operating point |
| tail bias | VTAIL from a copy of one tail (npn13G2, Nx 4) over a copy of its tail resistor (w = 4 um, l = 3.43 um), diode-connected and fed from VB with the current of one tail at tt, `tail_ma` (1.2528 mA) |
| load | the two output followers of `output_buffer` (npn13G2, Nx 4) on ideal sinks of `output_ma` (3.9105 mA), each with its series rppd, its coupling cmim and a DUT half of `dut_half_ohm` (50 Ω) |
| supplies | VCC (VCC_SW of the core), VCF (the follower collectors) and VB (the tail reference), ideal sources at the corner VDD |
| time grid | 64 points a period, 20 settling periods including the swell, then two windows of 16 periods |

The followers sit on their own supply VCF, so the current that the bench reads from VCC is that of the core alone. The ideal sinks stand for the HV NMOS sinks of `output_buffer`, whose drain capacitance the bench leaves out.

The post step `tuttle.measure` reads the differential output and the supply current on the uniform grid. It takes the coherent bins of fin and 2·fin in each of the two windows without a window function. It fails the run if the 2·fin power of the two windows differs by more than 0.05 dB, or if the fin tone moves between the two windows by more than 50 dB below the 2·fin tone (`tuttle.measure.FIN_SETTLING_DBC`), so that hd1 is read on a settled fin residue. At the 26 dBc of the row out_hd1_mc, that limit lies 24 dB below the fin tone. The figures come from the later window. A 2·fin amplitude below 1 mV in the later window fails the run as a dead output, and below 1 mV in the earlier window only as a run that has not settled. The VCE checker (`tuttle.vce`) then reads every collector and emitter net of the run from `vce.raw`.

| Figure | Meaning |
| --- | --- |
| `swing_mvpp` | peak-to-peak differential swing of the 2·fin tone at OUTP and OUTN |
| `hd1_dbc` | 2·fin tone over the fin residue at OUTP and OUTN |
| `idd_ma` | mean current drawn from VCC (VCC_SW of the core) |
| `window_db` | 2·fin power of the later window over the earlier one |
| `vce_max_v` | largest VCE of any npn13G2 over the run, the followers included |

The drive swells from a balanced start because of the npn13G2 self-heating. A drive that starts at its peak puts the whole tail current through one side of the quad in the initial operating point, and the self-heating then leaks a slow differential drift into the fin bin, which recovers with a time constant near 11.5 ns. The fin settling check fails such a run.

The deck asks for a 3.125 ps step, but ngspice does not place its own time points on that grid, so `linearize` interpolates every sample. On the tt run of commit bf4ad54 this read the swing 0.034 dB low (274.67 mVpp against 275.74 mVpp on the raw points, hd1 59.39 against 59.41 dBc). The error is on the safe side for the swing row and grows with frequency, and it is listed as `tuttle:bench:grid_interpolation`.

## Results

The figures below come from `signoff sim signoff/xband_source.toml core_tran` on the extracted netlist at commit 53f4965, five corners and 40 mismatch samples at tt. The schematic columns come from `signoff sim signoff/xband_source.toml core_tran --schematic` at the same commit.

| Corner | swing_mvpp | hd1_dbc | idd_ma | window_db | vce_max_v | swing_mvpp, schematic | hd1_dbc, schematic |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 210.34 | 78.718 | 2.5101 | -0.0049593 | 1.1541 | 250.85 | 104.69 |
| slow_hot | 210.41 | 77.925 | 2.4994 | -0.0032408 | 1.0795 | 254.56 | 106.05 |
| slow_cold | 228.39 | 78.461 | 2.5012 | -0.0034329 | 1.0809 | 275.66 | 106.12 |
| fast_hot | 182.61 | 78.671 | 2.5223 | -0.0061872 | 1.4064 | 214.66 | 104.44 |
| fast_cold | 195.7 | 79.35 | 2.5187 | -0.0069454 | 1.3423 | 229.97 | 103.91 |

| Row | Bound | Extracted | Schematic |
| --- | --- | --- | --- |
| `core_swing` | at least 180 mVpp | 182.614 mVpp at fast_hot, met | 214.657 mVpp at fast_hot, met |
| `core_vce` | at most 1.5 V | 1.406369 V at fast_hot, met | 1.406863 V at fast_hot, met |
| `out_hd1_mc` | at least 26 dBc, every one of 40 samples at tt | 30.5143 dBc at sample 34, 40 values from 30.514 to 53.602 dBc, met | 27.7106 dBc at sample 35, 40 values from 27.711 to 52.597 dBc, met |

The margin of `core_swing` is thin. At fast_hot the extracted core gives 182.61 mVpp against the bound of 180 mVpp, 2.61 mVpp or 0.13 dB above it, so a further loss of 0.13 dB in the layout or the drive at that corner fails the row. The extracted core loses 1.40 to 1.65 dB of swing against the schematic. At tt the level chain puts 1.01 dB of that loss on the 33 fF of wiring of each load net (228.0 mVpp with the wiring in the design tables, 256.2 mVpp without it in `tuttle check -j 3`, both at commit 80eebb9). The rest comes from the other wiring of the extracted netlist, for example 17 fF on each quad emitter node EX1 and EX2 and 19 fF on E1 and E2 (doubler_core layout, section Capacitance balance, at commit 53f4965).

The 40 mismatch samples of the extracted core read the swing from 207.12 to 214.82 mVpp (sigma 1.84 mVpp) and hd1 with a sigma of 4.97 dB. Without mismatch, the extracted core reads hd1 of 77.925 to 79.35 dBc, where the schematic reads 103.91 to 106.12 dBc, because the remaining imbalance of the routing sets the fin residue (doubler_core layout, section Capacitance balance). The budget that the sizer makes for this row is given in Fundamental rejection under mismatch, sections Budget and Core mismatch row.

## Hand calculation at tt

The swing at tt is compared with a hand calculation of a hard-switched Gilbert cell whose transconductor clips at the current of one tail. The device values are those of the design file at commit 80eebb9, from the kit's models at tt, and the drive is that of the bench.

| Quantity | Value |
| --- | --- |
| RD/2 of XRD1 and XRD2, rppd at w = 4 um, l = 0.5 um | 49.9 Ω |
| DC block, XCD1 and XCD2 of 1589.6 fF in series, reactance at 5 GHz | 40.0 Ω |
| 1/gm of each transconductor half at 1.2528 mA (nf = 1.018) | 21.0 Ω |
| re of each half, two Nx = 1 units of 28.5 Ω | 14.3 Ω |
| loop impedance, RD + 2/gm + 2·re in series with the block | 175.0 Ω |
| linear signal current i = 0.3212 V / 175.0 Ω | 1.835 mA |
| largest signal current, the current of one tail | 1.2528 mA, 0.683 of the linear peak |
| 2·fin part of the clipped collector difference 2·i after a hard-switched quad at 90.35° | 2.695 mA (3.116 mA without clipping, 8/(3π)·2·i) |
| capacitance on each load net at zero bias, CL 16.9 fF, four quad collectors 13.5 fF (cjc + cjep + cbco + cjcp) and 33 fF of wiring | 63.3 fF, 251.3 Ω at 10 GHz |
| high-pass branch, XCH of 68.4 fF (232.7 Ω at 10 GHz) in series with XRH of 153.6 Ω | 278.8 Ω |
| load at 10 GHz, RL of 153.6 Ω in parallel with the capacitance and the high-pass branch | 91.0 Ω (102.0 Ω without the wiring) |
| high-pass transfer XRH/(XRH + 1/jωCH) | 0.551 (-5.18 dB) |
| swing at OUTP and OUTN, 2 × 2.695 mA × 91.0 Ω × 0.551 | 270.3 mVpp (303.0 mVpp without the wiring) |

The hand figure with the wiring lies 2.18 dB above the extracted swing of 210.36 mVpp, and without the wiring 1.64 dB above the schematic swing of 250.85 mVpp. It is an upper bound. The pair limits softly rather than clipping, the 311 mV LO does not switch the quad completely (switching gain 0.629 in the level table against 2/π for hard switching), and both lower the 2·fin current. The hand figure also leaves out the transconductor poles of equation (3.12), the output follower input across XRH, which takes the high-pass to -5.48 dB in the level table, and the wiring of the extracted netlist other than that of the load nets. The agreement is close enough to catch a factor of 2 in the measurement or a swap of fin and 2·fin. Note that the capacitance on each load net puts the pole of RL alone at 16.4 GHz (34.2 GHz without the wiring), well below the 60 GHz that the drawn load cap is sized for.

## Run times

Each run is bounded by its stop time of 52 fin periods (10.4 ns) and its fixed step of 3.125 ps (3,329 points after `linearize`), and the bench has a time-out of 2 minutes. The runs below were timed with `time` at commit 80eebb9 and held to the named cores with `taskset`.

| Command | Runs | Cores | Wall time |
| --- | --- | --- | --- |
| `signoff sim signoff/xband_source.toml core_tran` | five corners and 40 samples, extracted | 3 | 30.3 s |
| `signoff sim signoff/xband_source.toml core_tran --corner tt --samples 40` | tt and 40 samples, extracted | 2 | 44.5 s, the extraction included |
| `signoff sim signoff/xband_source.toml core_tran --schematic` | five corners and 40 samples, schematic | 2 | 76.0 s |

The whole of `.ci/run` on a clean clone of commit 260b5c2, with an empty HOME and held to two cores with `taskset -c 0,1`, took 626 s, installs, tests, accuracy study, sign-off and faults included. Its sign-off spec group, which runs the five corners and the 40 samples on the extracted core, took 55 s.
