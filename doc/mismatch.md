# Fundamental rejection under mismatch

The doubler puts out 2·fin, and any fin left at its output counts against the hd1 rows. In a balanced Gilbert cell the fin residue comes from mismatch alone, so the worst of the kit's mismatch samples sets the margin on those rows. The project row `out_hd1_mc` holds every one of 40 fixed-seed samples of the extracted doubler_core at 26 dBc or more at tt, with the core driven at the level that the sizer computes at its bases for tt and 5 GHz. The row is met: the extracted core reads 30.51 to 53.60 dBc over the 40 samples (`signoff sim signoff/xband_source.toml core_tran` at commit 80eebb9).

## Design

A mismatch reaches the output at fin in two ways. A DC difference between the currents of the two transconductor halves is multiplied by the LO switching of the quad, which puts it at fin in phase with the LO. A VBE offset in a quad pair shifts its switching instants, and the signal current that the pair carries at those instants leaves fin at right angles to the first. The kit draws the area factor of every npn13G2 instance with a sigma of 10 % whatever its size, which moves VBE by 3.6 mV at the current of a quad device and 4.7 mV at that of a transconductor device (Budget). The core of the thesis, driven at the chain's level, reads 16.3 dBc in the worst of 40 samples (Study).

The chosen core takes four measures, none of which costs supply current:

| Measure | Effect | Device values |
|---|---|---|
| DC block in the degeneration | each half carries its own tail current at DC, so the VBE offset of the transconductor leaves no DC difference; the block is two caps in series whose bottom plates share the middle node DM, which the differential signal leaves at rest, so that E1 and E2 see the same parasitics | XRD1 and XRD2 (RD/2 each), XCD1 and XCD2 (reactance of the block RD/2 at 4 GHz), XRDM biasing DM with a 5 ns time constant |
| fin high-pass into the output followers | a first-order section between the load and the output follower bases loses 3.8 to 8.1 dB at 2·fin, and with the load it rejects fin by 1.1 to 3.5 dB against 2·fin over the corners and the band (Sizing tables, section Signal levels); RL takes its loss back at no cost in current | XCH1 and XCH2 in series, XRH1 and XRH2 (equal to RL) to VCC_SW, corner at 15 GHz |
| tail current and span | 2.5 mA of tail current with a linear span of 0.125 V keeps RD at 100 Ω, so the signal current is a larger share of the tail current against the tail and quad offsets | `choices.tail_current_ma` = 2.5, `choices.degeneration_span_v` = 0.125 |
| tail devices | Nx 4 in place of Nx 2 lowers their current density, where the area factor moves VBE less | `TAIL_NX` = 4 |

The drawn load cap is sized for a pole at 60 GHz with RL in place of 20 GHz (`choices.load_pole_ghz`), because a low pole favours fin against 2·fin. With the quad collectors and the wiring the load pole lies near 16 GHz. The sizer counts 33 fF of wiring on each load net, which the extraction of the layout gives (Layout report, section Capacitance balance), so that RL holds the output of the extracted core. The corner of the high-pass is a trade between rejection and headroom, because its loss raises the swing at the collectors. With the corner at 20 GHz the sizer refuses 7 of the 30 points of the accuracy study on the VBC bound, and the study misses its bar of 24 (`tuttle study tests/cases/sweep30.csv --spec tests/cases/study/highpass_20ghz.toml` at commit 08e3f13). At 15 GHz it refuses point 7 alone (Accuracy study, section Results), and the worst of 40 samples is 0.6 dB lower (section Study).

Devices outside doubler_core leave no fin at first order. The quad and transconductor bases are AC-coupled from the buffer followers and biased through resistors from VLO and VIF, so an offset of a follower or its sink does not reach them. The tail mirror and the follower sinks of bias_enable feed both halves from one line. The budget therefore covers the core.

## Budget

`tuttle mismatch` reads the sigma of each device from the kit's mismatch libraries: the area factor of npn13G2, the sheet, width and length terms of rppd (r3_cmc) and the area term of cap_cmim, which are the kinds in doubler_core. The module reads the threshold and current factor of the HV MOS devices too. A device kind without its figure in the kit files is an error naming it. It then computes what one sigma of each device moves: the VBE of an npn13G2 at its own current (the card scaled by the area factor: IS, IKF and the capacitances with it, re, rb and rth against it, self-heating left out), or the tail current for a tail device or a tail resistor. The quasi-static Gilbert cell of the level chain turns each move into a fin current at the collectors, and the load with the high-pass carries it to the core outputs. A device in one path of the balanced cell, such as RL or a high-pass part, leaves no fin at first order.

The residue is the sum of these phasors, each times an independent standard normal draw, which is a two-dimensional Gaussian. The budget gives its root sum of squares and the median of the largest of 40 draws, computed from the covariance. The budget assumes one draw for each device, because the extracted netlist of the sign-off merges the parallel units of a device into one instance (Design review, R24).

The table comes from `tuttle mismatch --simulate -j 2` at commit 80eebb9 (47 s). The last column is the second method: one schematic run of the core testbench for each device at +1 sigma, with an `alter` of the area for an npn13G2 and a series resistor or a parallel capacitor of one sigma for an rppd or a cmim, less the fin of the nominal run. The dummies, whose pins are all on VSS, are left out.

| Device | Kind | Sigma % | One sigma moves | Fin mVpp, budget | Fin mVpp, run at +1 sigma |
|---|---|---|---|---|---|
| XRL1, XRL2 | rppd | 0.527 | no fin in the balanced cell | 0 | 0.000 |
| XCL1, XCL2 | cmim | 0.303 | no fin in the balanced cell | 0 | 0.000 |
| XCH1, XCH2 | cmim | 0.149 | no fin in the balanced cell | 0 | 0.000 |
| XRH1, XRH2 | rppd | 0.527 | a DC level only | 0 | 0.000 |
| XQ3, XQ6 | npn13G2 | 10 | VBE 3.62 mV | 1.477 | 1.807 |
| XQ4, XQ5 | npn13G2 | 10 | VBE 3.62 mV | 1.477 | 1.942 |
| XQ1, XQ2 | npn13G2 | 10 | VBE 4.67 mV | 0 | 0.043 |
| XRD1, XRD2 | rppd | 0.973 | in series in the one exchange path | 0 | 0.008 |
| XCD1, XCD2 | cmim | 0.031 | in series in the one exchange path | 0 | 0.000 |
| XQ7, XQ8 | npn13G2 | 10 | VBE 3.62 mV, tail 13.51 uA | 1.788 | 1.519 |
| XRT1, XRT2 | rppd | 0.418 | tail −4.68 uA | 0.622 | 0.607 |
| XRDM | rppd | 0.727 | holds DM, which the signal leaves at rest | 0 | 0.000 |

| Figure | Budget | Runs at +1 sigma | 40 drawn samples |
|---|---|---|---|
| 2·fin at the core outputs | 256.2 mVpp | 250.9 mVpp (nominal run) | |
| fin residue, median of the worst of 40 | 8.06 mVpp | 9.33 mVpp | 10.44 mVpp (worst sample) |
| hd1 | 30.0 dBc | 28.6 dBc | 27.7 dBc |

The drawn samples are 40 schematic runs with the kit's mismatch libraries at seeds 1 to 40 (`tuttle mismatch --simulate`). The budget reads the quad 18 to 24 % low and the tails 18 % high against the runs at +1 sigma. The quasi-static cell leaves out the finite switching time of the quad and the self-heating of the tails, which are the likeliest causes. Neither has been split out by a run. The tail resistors agree within 3 %, and tests/test_mismatch.py compares them with a hand calculation of a DC difference switched by the quad. The worst of 40 drawn samples is a single draw of the statistic whose median the other two columns give, and it lies 0.9 dB under the median from the runs at +1 sigma.

## Study

`tuttle mismatch --study -j 6` at commit 8dae981 (444 s) sizes each variant of the core by the sizer with its margins, where the sizer accepts it, and simulates the schematic: 40 drawn samples of the core testbench at tt, and the xband_source schematic at the five corners and 4, 5 and 6 GHz as `tuttle check` runs it. The 2·fin level is taken at the output follower inputs at the corner and fin where the sizer predicts it weakest. The supply current, VCE and VBC are the largest over the 15 runs, against the largest that the sizer predicts over the five corners.

| Variant | hd1 worst of 40, budget (dBc) | simulated (dBc) | median (dBc) | weakest point | 2·fin at the followers, predicted (mVpp) | simulated (mVpp) | idd, predicted (mA) | simulated (mA) | VCE, predicted (V) | simulated (V) | VBC, predicted (V) | simulated (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| thesis | 17.3 | 16.3 | 27.2 | slow_hot, 6 GHz | 205.5 | 193.4 | 24.72 | 24.74 | 1.413 | 1.404 | 0.256 | 0.221 |
| thesis_highpass | refused | | | | | | | | | | | |
| chosen | 30.0 | 27.7 | 34.6 | fast_hot, 4 GHz | 193.9 | 175.0 | 21.07 | 21.08 | 1.325 | 1.324 | 0.272 | 0.239 |
| highpass_20ghz | 30.7 | 28.3 | 35.2 | fast_hot, 4 GHz | 195.3 | 176.3 | 21.06 | 21.08 | 1.260 | 1.259 | 0.285 | 0.244 |
| no_highpass | 27.1 | 25.1 | 34.2 | slow_hot, 6 GHz | 197.7 | 193.8 | 21.04 | 21.06 | 1.436 | 1.435 | 0.251 | 0.228 |
| no_block | 26.0 | 24.0 | 32.7 | fast_hot, 4 GHz | 201.2 | 199.6 | 21.07 | 21.08 | 1.318 | 1.317 | 0.272 | 0.210 |
| common_tail | not budgeted | 24.7 | 32.9 | fast_hot, 4 GHz | 201.2 | 199.8 | 21.07 | 21.05 | 1.318 | 1.181 | 0.272 | 0.211 |
| quad_small | 28.1 | 25.0 | 32.1 | fast_hot, 4 GHz | 192.9 | 175.1 | 18.49 | 18.50 | 1.302 | 1.298 | 0.273 | 0.247 |
| quad_large | 30.6 | 28.7 | 35.3 | fast_hot, 4 GHz | 203.0 | 183.1 | 26.22 | 26.24 | 1.331 | 1.331 | 0.275 | 0.240 |

| Variant | Core |
|---|---|
| thesis | the thesis choices (4 mA tails of Nx 2, 0.35 V span, 20 GHz load pole), without the block and the high-pass, which is the core before this study |
| thesis_highpass | the thesis choices with the fin high-pass, refused by the sizer on bounds.vbc_max_v: no VIF keeps the pair and the tails within 0.3 V at every headroom corner with 0.15 V across the tail resistors |
| chosen | the chosen core |
| highpass_20ghz | the chosen core with the corner of the high-pass at 20 GHz |
| no_highpass | the chosen core without the high-pass |
| no_block | the chosen core without the DC block, with RD in one piece |
| common_tail | the chosen core without the block, with one tail of both tails' size and half their resistor feeding both halves through RD/2 each; the sizer does not size it, so it takes the values of no_block and has no budget |
| quad_small | the chosen core with quad devices of one Nx 1 unit |
| quad_large | the chosen core with quad devices of two Nx 2 units and the LO target at -3.7 dBm, which the ATE can reach at their base load; sized without the margins of the sizer, which refuses it on the ion row (25.45 mA at fast_cold against 24.98 mA) |

In the worst simulated sample the DC block gives 3.7 dB and the high-pass 2.6 dB, and neither costs current. The budget reads 1.0 to 3.1 dB above the simulation, mostly because it reads the quad low (Budget), and it ranks the variants as the simulation does except for two pairs that lie within 0.4 dB of each other there. Without the block a common tail is 0.7 dB better than split tails, because the transconductor offset then reaches the output through RD either way, while the split tails add their own. The corner at 20 GHz gains 0.6 dB against 15 GHz, at 13 mV more VBC. The quad of one Nx 1 unit saves 2.6 mA, because the buffer followers drive a smaller base load, and loses 2.7 dB. The quad of two Nx 2 units gains 1.0 dB, and its base load needs more than the ATE gives for the LO target and more supply current than the ion row holds with its margin. The thesis choices with the high-pass are refused by the sizer: at 4 mA of tail current the collectors cannot take the swing that the loss of the high-pass asks for within the VBC bound.

The 2·fin level at the follower inputs is predicted 0.1 to 0.9 dB above the simulation at the weakest point, which the error table of the sizer carries as its margin (Sizer and schematic check, section Margins on the specification rows).

## Core mismatch row

The core testbench (Core testbench) drives doubler_core at the amplitudes, phase and levels of the design file and loads it with the output followers. The row `out_hd1_mc` in the sign-off configuration takes its hd1 in each of 40 mismatch samples at tt on the extracted netlist, and every sample must reach 26 dBc.

| Netlist | Worst of 40 | Median | Best | Run |
|---|---|---|---|---|
| extracted | 30.51 dBc (sample 34) | 37.96 dBc | 53.60 dBc | `signoff sim signoff/xband_source.toml core_tran` at commit 80eebb9 |
| schematic | 27.71 dBc | 34.33 dBc | 52.60 dBc | `tuttle mismatch --simulate` at commit 80eebb9 |

The extracted and the schematic netlists order their instances differently, so each seed draws other devices in the two, and the worst of 40 moves by a few dB between them as a single draw does. The nominal extracted core reads hd1 of 77.9 to 79.4 dBc over the five corners, so the layout adds no fin residue of its own that counts against the row.

The 40 samples and the nominal run at tt took 44.5 s when held to two cores with `taskset -c 4,5`, the extraction included (`signoff sim signoff/xband_source.toml core_tran --corner tt --samples 40` at commit 80eebb9). The sign-off runs them in every CI run, and its spec group took 55 s of the 626 s of `.ci/run` on two cores at commit 260b5c2 (Core testbench, section Run times).
