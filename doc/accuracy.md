# Accuracy study

The accuracy study compares the sizer's predictions with schematic simulation over 30 specification points. Each point is sized by `tuttle size` rules, its cells are rendered, and the xband_source schematic is simulated at the typical corner with fin at the band centre. Two figures are compared:

| Figure | Definition | Error |
|---|---|---|
| conversion gain | 2·fin amplitude at the output follower bases behind the fin high-pass (MOUTP − MOUTN) over the fin amplitude at the transconductor bases (IFP − IFN), in dB | simulated minus predicted, in dB |
| DUT swing | differential peak-to-peak voltage of the 2·fin tone at the DUT (OUTP − OUTN) | 20·log10 of simulated over predicted |

The bar of the architecture holds both figures within 1.5 dB on at least 24 of the 30 points. A point that the sizer refuses, and a point whose simulation fails, is kept in the table and counts as a miss. For a study file of another length the bar is 80 % of its points, rounded up.

## Running the study

```
tuttle study [FILE] [-j N] [--folder DIR] [--doc FILE]
```

FILE defaults to `tests/cases/sweep30.csv`. Any CSV file with the columns `point,pout_dbm,lo_dbm,rload_ohm,fcenter_ghz,vdd_v` is accepted, and lines that begin with `#` are comments. A missing column, a value that is not a finite number, a point number that is not a whole number or that repeats, a row with the wrong number of fields, and a value outside the range that the sizer accepts are errors that name the line and the column. They stop the study before anything is sized, and the command exits with status 2.

Each point runs in one worker process, one worker a core by default or N with `-j`. A worker sizes the point, writes its design file and cells into `DIR/point_<n>/` (default `build/study/`), and runs one ngspice process with one thread. A progress line is printed for each point as it completes, with both figures, both errors and the sizing and ngspice times. The results are written to `DIR/<stem>.csv` and `DIR/<stem>.md`, and `--doc` replaces the study table of a document between its two markers. The command exits with status 0 when the bar is met and 1 when it is not, so `make test` (through `make study`) fails when the study falls below the bar.

## Points

The points are written by `tests/cases/sweep30.py`, a Latin hypercube with the fixed seed 20261220. Each range is cut into 30 equal strata, every stratum holds one point, and the strata of the five ranges are paired by independent permutations.

| Column | Range | Specification key |
|---|---|---|
| pout_dbm | -24 to -16 dBm | output.pout_dbm (the aim window moves with it) |
| lo_dbm | -3 to +1 dBm | lo.level_dbm |
| rload_ohm | 80 to 120 Ω differential | output.load_ohm (the DUT of the testbench follows it) |
| fcenter_ghz | 4.6 to 5.2 GHz | source.band_ghz, set to the centre ± 1 GHz |
| vdd_v | 3.135 to 3.465 V | supply of the typical corner in both the prediction and the simulation |

The other keys come from `specs/xband_source.toml`. The supply of a point is the supply that the typical corner runs at, and each design is still sized for the supply range and corners of the specification, as every design is.

## Prediction and simulation

The prediction is the level chain of `tuttle.chain` (Sizer and schematic check, section Predictions) at the typical corner (tt, typ, 27 °C) with the point supply, at fin equal to the band centre. It leaves out the wiring of the load nets that the sizer counts (`tuttle.chain.schematic`), because the schematic has none. The ATE of a point may deliver up to 10 dBm, and the point is driven at the level that the sizer states for its LO target. The simulation uses the testbench of `tuttle check`: the ATE at that drive from two 50 Ω halves, the DUT as two resistors of half the point load, 150 periods of settling and two coherent windows of 16 periods at 64 points a period. The 2·fin power of the two windows must agree within 0.05 dB, and the fin tone may move between them by no more than 50 dB below the 2·fin tone, or the point fails. One run is bounded by 182 periods of fin at a step of 1/64 of a period and a time-out of 600 s.

## Results

<!-- study table: written by tuttle study --doc, do not edit by hand -->

Run: `tuttle study tests/cases/sweep30.csv -j 3 --doc doc/accuracy.md` at commit 08e3f13, 177 s on 3 workers, points from tests/cases/sweep30.csv.

Each point is sized against its own output target and aim window, with its ATE allowed up to 10 dBm, and without the margins on the pout, gain and ion rows of the limits file, because the targets of the study run past those rows on purpose. Each point is driven at the level that the sizer states for its LO target.

| point | pout dBm | LO dBm | load Ω | fc GHz | VDD V | conversion pred dB | sim dB | error dB | swing pred mVpp | sim mVpp | error dB | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | -21.10 | -0.68 | 97.6 | 4.741 | 3.349 | -12.53 | -12.40 | +0.13 | 105.0 | 103.4 | -0.14 | pass |
| 2 | -17.26 | -0.19 | 114.5 | 5.037 | 3.206 | -7.86 | -7.69 | +0.17 | 189.5 | 186.3 | -0.15 | pass |
| 3 | -23.67 | -2.46 | 84.7 | 4.974 | 3.324 | -14.25 | -14.18 | +0.07 | 70.5 | 68.9 | -0.19 | pass |
| 4 | -17.99 | -2.22 | 88.0 | 4.661 | 3.459 | -7.44 | -7.38 | +0.07 | 159.1 | 155.7 | -0.19 | pass |
| 5 | -19.43 | -1.01 | 115.7 | 4.763 | 3.378 | -9.32 | -9.20 | +0.13 | 146.1 | 143.4 | -0.16 | pass |
| 6 | -17.66 | -1.24 | 99.9 | 5.071 | 3.233 | -7.85 | -7.73 | +0.12 | 167.9 | 164.5 | -0.18 | pass |
| 7 | -16.49 | 0.05 | 109.5 | 5.103 | 3.180 |  |  |  |  |  |  | refused (miss) |
| 8 | -21.06 | -0.46 | 110.7 | 4.919 | 3.274 | -12.27 | -12.13 | +0.14 | 110.4 | 108.6 | -0.14 | pass |
| 9 | -17.53 | -1.71 | 81.4 | 4.890 | 3.405 | -7.90 | -7.82 | +0.09 | 159.3 | 155.9 | -0.19 | pass |
| 10 | -19.03 | 0.13 | 93.3 | 5.181 | 3.167 | -11.72 | -11.56 | +0.16 | 125.9 | 123.8 | -0.15 | pass |
| 11 | -23.16 | -1.91 | 91.0 | 5.087 | 3.242 | -14.11 | -14.01 | +0.10 | 75.7 | 74.2 | -0.18 | pass |
| 12 | -19.93 | 0.56 | 103.9 | 4.717 | 3.197 | -12.68 | -12.50 | +0.18 | 117.9 | 116.3 | -0.12 | pass |
| 13 | -21.58 | 0.95 | 105.4 | 4.698 | 3.372 | -14.32 | -14.15 | +0.16 | 103.5 | 102.3 | -0.11 | pass |
| 14 | -18.25 | -2.53 | 112.8 | 4.982 | 3.138 | -6.72 | -6.63 | +0.09 | 164.6 | 160.6 | -0.21 | pass |
| 15 | -19.56 | 0.79 | 118.1 | 4.781 | 3.291 | -11.53 | -11.34 | +0.19 | 138.6 | 136.9 | -0.11 | pass |
| 16 | -20.32 | -0.77 | 82.9 | 4.802 | 3.283 | -12.53 | -12.41 | +0.13 | 104.1 | 102.5 | -0.13 | pass |
| 17 | -22.88 | -1.45 | 93.6 | 4.618 | 3.257 | -14.19 | -14.08 | +0.12 | 79.4 | 78.1 | -0.15 | pass |
| 18 | -22.62 | -0.53 | 109.0 | 5.133 | 3.395 | -13.61 | -13.49 | +0.13 | 94.6 | 93.0 | -0.14 | pass |
| 19 | -22.28 | -1.38 | 96.6 | 4.739 | 3.316 | -13.25 | -13.14 | +0.11 | 89.2 | 87.6 | -0.15 | pass |
| 20 | -21.79 | -1.57 | 89.4 | 4.943 | 3.430 | -12.57 | -12.47 | +0.10 | 94.6 | 92.7 | -0.18 | pass |
| 21 | -18.44 | 0.65 | 107.0 | 5.157 | 3.246 | -10.53 | -10.33 | +0.20 | 153.6 | 151.6 | -0.11 | pass |
| 22 | -23.26 | 0.38 | 86.1 | 4.644 | 3.437 | -16.26 | -16.12 | +0.14 | 77.7 | 76.7 | -0.11 | pass |
| 23 | -22.08 | -2.96 | 117.2 | 5.176 | 3.213 | -10.55 | -10.47 | +0.08 | 100.7 | 98.3 | -0.21 | pass |
| 24 | -16.96 | -0.96 | 118.7 | 4.838 | 3.307 | -6.10 | -5.97 | +0.13 | 213.2 | 209.3 | -0.16 | pass |
| 25 | -18.89 | -0.32 | 105.2 | 5.010 | 3.156 | -10.45 | -10.29 | +0.16 | 138.1 | 136.0 | -0.14 | pass |
| 26 | -23.80 | -1.94 | 94.9 | 4.857 | 3.338 | -14.29 | -14.20 | +0.09 | 74.4 | 73.0 | -0.17 | pass |
| 27 | -16.25 | -2.75 | 81.1 | 4.879 | 3.175 | -5.49 | -5.44 | +0.05 | 184.5 | 179.1 | -0.26 | pass |
| 28 | -20.55 | -2.16 | 102.4 | 5.043 | 3.365 | -9.95 | -9.86 | +0.09 | 118.9 | 116.2 | -0.20 | pass |
| 29 | -16.62 | 0.30 | 87.1 | 4.932 | 3.451 | -8.37 | -8.21 | +0.16 | 190.1 | 187.4 | -0.13 | pass |
| 30 | -20.02 | -2.62 | 100.9 | 4.637 | 3.411 | -8.96 | -8.90 | +0.07 | 126.8 | 124.0 | -0.20 | pass |

Conversion gain within 1.5 dB: 29 of 30 points.
DUT swing within 1.5 dB: 29 of 30 points.
Both within 1.5 dB: 29 of 30 points; the bar is 24, so it is met.
Largest conversion gain error: +0.20 dB at point 21.
Largest DUT swing error: -0.26 dB at point 27.
The simulated LO at the quad bases spans -2.56 to 1.39 dBm over 29 points whose LO targets span -2.96 to 0.95 dBm. It sits +0.40 to +0.45 dB from the target of its point, because the target holds at the weakest corner and fin and the study runs at tt and the band centre.

Misses:

- point 7: refused, refused on bounds.vbc_max_v: no VIF keeps the pair and the tails at VBC <= 0.3 V at every headroom corner with 0.15 V across the tail resistors (offset needs 6 mV and at most -8 mV)

<!-- end of study table -->

Point 7 is refused by the sizer and counts as a miss. It has the highest output target of the study (-16.49 dBm) with an LO target of 0.05 dBm, and it finds no VIF that keeps the pair and the tails within the VBC bound at every headroom corner, even with the smallest tail drop of 0.15 V (the offset needs at least 6 mV and at most -8 mV). The loss of the fin high-pass raises the swing at the quad collectors, which takes that room (Fundamental rejection under mismatch, section Design).

The LO target of each point sets its ATE drive, which spans 0.59 to 4.41 dBm over the 29 sized points of this run (the drive_dbm column of `build/study/sweep30.csv`, which the run wrote).

## What limits the prediction

The columns of `build/study/sweep30.csv` from the run above split the errors of the 29 sized points into the parts below (simulated against predicted).

| Part | Error |
|---|---|
| LO at the quad bases | -0.04 to 0.00 dB |
| fin at the transconductor bases (IF) | -0.15 to -0.14 dB |
| 2·fin at the output follower bases (mixer) | -0.10 to +0.05 dB |
| output follower and match, DUT swing over mixer swing | -0.17 to -0.12 dB |

The conversion gain is the mixer swing over the IF, so its error of +0.05 to +0.20 dB is that of an IF predicted 0.14 to 0.15 dB high with a mixer swing predicted within 0.1 dB. The transconductor of the resized core clips at the current of one tail, so the 2·fin current changes much less than the IF (section Hand calculation at point 23). The DUT swing error of -0.11 to -0.26 dB is the mixer error plus the output stage error. Neither the IF error nor the output stage error has been split further.

The level chain counts the extrinsic junctions of npn13G2 and the input of the output follower since commit d3ac4ff. The first run of the study (commit 49d9403, `tuttle study tests/cases/sweep30.csv -j 6`, 67 s on 6 workers), before that change and with the earlier core, met the bar on all 30 points, but every error had the same sign. The conversion gain was predicted 0.25 to 0.52 dB high and the DUT swing 0.52 to 0.88 dB high, and the error of the 2·fin swing at the mixer load grew with the load resistance, which pointed at the admittance across the load. An AC run of the Nx = 8 output follower alone (`tests/cases/equations/npn13g2_follower_zin_typ_27c.sp`, 10.206 GHz) gave a base admittance of -0.30 + j1.33 mS, while the level chain counted only j0.50 mS (cjc and cbco). The operating point of that run lists the missing part, 6.5 fF on the parasitic junction (cbep) beside 2.8 fF on the intrinsic one (cbc). The VBIC card of npn13G2 has an extrinsic base-collector junction, cjep = 3.56 fF·Nx/4, which is larger than cjc (1.53 fF·Nx/4), and a collector-substrate junction, cjcp.

The level chain was changed in three places (commit d3ac4ff):

- `tuttle.kit` reads cjep and cjcp from the card, and the base-collector capacitance of every npn13G2 in the chain is cjc + cjep + cbco. This moves the pair input, the buffer followers and the coupling sizing.
- The quad collectors add their cjcp to the load capacitance.
- The output follower loads the mixer load with the base impedance of equation (3.2), with rb, re and its emitter network, beside its base-collector capacitance. The same function serves the buffer followers of the ring. The test against the AC run reads -0.31 + j1.23 mS.

A larger drive swings the IF bases further, so the tail resistors of some points take a lower drop to keep a VIF within the VBC bounds (Sizer and schematic check, section LO drive). In the run above, 9 of the 29 sized points take a lower drop than 0.3 V: 0.25 V (points 6, 12, 25 and 27), 0.2 V (point 15) and 0.15 V (points 2, 21, 24 and 29), from the design files that the run wrote.

## Hand calculation at point 23

Point 23 (pout -22.08 dBm, LO -2.96 dBm, load 117.2 Ω, band centre 5.176 GHz, 3.213 V) has the smallest drive of the run of commit 08e3f13 (0.59 dBm). It is sized with RL and XRH of 117.3 Ω, a load cap of 22.3 fF, an XCH of 90.2 fF, RD/2 of 49.9 Ω, a DC block of two 1521.9 fF caps in series (761.0 fF) and 1.205 mA in each tail at tt and 3.213 V (level chain). The simulated IF at the transconductor bases is 679.75 mVpp, or 339.9 mV of differential peak amplitude.

The calculation follows that of the core testbench (doubler_core testbench, section Hand calculation at tt). Each half has 1/gm = 21.9 Ω and re = 14.3 Ω, and the block has a reactance of 40.4 Ω at fin, so the loop impedance is 176.7 Ω and the linear signal current 1.923 mA. The current of one tail clips it at 0.626 of that peak, and a hard-switched quad at 90.4° gives 2.666 mA of 2·fin current (3.265 mA without clipping). At 2·fin = 10.35 GHz the load cap and the quad collectors (35.7 fF, 430.2 Ω), RL and the high-pass branch (207.0 Ω) give a load of 77.5 Ω, and the high-pass passes 0.567 of the collector swing (-4.93 dB). The mixer swing is then 234.1 mVpp and the conversion gain -9.26 dB.

The schematic gives 203.63 mVpp and -10.47 dB, and the level chain 205.29 mVpp and -10.55 dB. The hand figure is an upper bound by 1.21 dB, for the reasons given for the core testbench. At the predicted IF of 691.24 mVpp, 0.15 dB more, the hand figure rises by 0.04 dB to 235.3 mVpp, which is why an IF predicted high gives a conversion gain predicted low.

The DUT swing follows from the mixer swing by the match. The series resistor is sized so that it and the follower output resistance 1/gm + re make the DUT half (58.6 Ω), so half of the open-circuit swing reaches the DUT (-6.02 dB). The schematic gives 98.28 mVpp at the DUT for 203.63 mVpp at the output follower bases (-6.33 dB), and the level chain 100.72 for 205.29 mVpp (-6.19 dB).

## Run times

The run of the table above, `tuttle study tests/cases/sweep30.csv -j 3 --doc doc/accuracy.md` at commit 08e3f13, took 177 s on 3 workers, beside another study of 3 workers. Sizing one point took 1.3 to 8.0 s and its ngspice run 10.4 to 18.9 s of one thread (its progress lines). The two runs below are of commit 1b14dbd, with the earlier core, on this machine (8 cores) with other jobs running beside them.

| Command | Workers | Wall time |
|---|---|---|
| `tuttle study tests/cases/sweep30.csv -j 8` | 8 | 55 s (57.6 s with the start of Python) |
| `tuttle study tests/cases/sweep30.csv -j 1` | 1 | 411 s (6 min 53 s with the start of Python) |

Eight workers were 7.5 times faster than one, because the points are independent and each ngspice run holds one thread.

`make test` runs the study through `make study` with one worker a core. In `.ci/run` on a clean clone of commit 42035d7, held to two cores with an empty HOME, the study took 208 s and the whole run 327 s, well inside the 60-minute budget of CI.
