# Fundamental rejection under mismatch

The doubler puts out 2·fin, and any fin left at its output counts against the hd1 rows. In a balanced Gilbert cell the fin residue comes from mismatch alone, so the worst of the kit's mismatch samples sets the margin on those rows. The project row `out_hd1_mc` holds every one of 40 fixed-seed samples of the extracted doubler_core at 26 dBc or more at tt, with the core driven at the level that the sizer computes at its bases for tt and 5 GHz. The row is met: the extracted core reads 30.51 to 53.60 dBc over the 40 samples (`signoff sim signoff/xband_source.toml core_tran` at commit 80eebb9).

## Design

A mismatch reaches the output at fin in two ways. A DC difference between the currents of the two transconductor halves is multiplied by the LO switching of the quad, which puts it at fin in phase with the LO. A VBE offset in a quad pair shifts its switching instants, and the signal current that the pair carries at those instants leaves fin at right angles to the first. The kit draws the area factor of every npn13G2 instance with a sigma of 10 % whatever its size, which moves VBE by 3.6 mV at the current of a quad device and 4.7 mV at that of a transconductor device (Budget). The core of the thesis, driven at the chain's level, reads 16.3 dBc in the worst of 40 samples (Study).

The chosen core takes four measures, none of which costs supply current:

| Measure | Effect | Device values |
|---|---|---|
| DC block in the degeneration | each half carries its own tail current at DC, so the VBE offset of the transconductor leaves no DC difference; the block is two caps in series whose bottom plates share the middle node DM, which the differential signal leaves at rest, so that E1 and E2 see the same parasitics | XRD1 and XRD2 (RD/2 each), XCD1 and XCD2 (reactance of the block RD/2 at 4 GHz), XRDM biasing DM with a 5 ns time constant |
| fin high-pass into the output followers | a first-order section between the load and the output follower bases passes 2·fin and attenuates fin by 1.5 to 3 dB more than 2·fin; RL takes its loss back at no cost in current | XCH1 and XCH2 in series, XRH1 and XRH2 (equal to RL) to VCC_SW, corner at 15 GHz |
| tail current and span | 2.5 mA of tail current with a linear span of 0.125 V keeps RD at 100 Ω, so the signal current is a larger share of the tail current against the tail and quad offsets | `choices.tail_current_ma` = 2.5, `choices.degeneration_span_v` = 0.125 |
| tail devices | Nx 4 in place of Nx 2 lowers their current density, where the area factor moves VBE less | `TAIL_NX` = 4 |

The load pole moves from 20 to 60 GHz (`choices.load_pole_ghz`), because a low pole favours fin against 2·fin. The sizer counts 33 fF of wiring on each load net, which the extraction of the layout gives, so that RL holds the output of the extracted core. The corner of the high-pass is a trade between rejection and headroom. Its loss raises the swing at the collectors, and at 20 GHz the sizer refused 8 of the 30 points of the accuracy study on the VBC bound, at 15 GHz 2 of them, with the worst of 40 samples 0.7 dB lower (schematic runs of 40 samples at commit 19f961f).

Devices outside doubler_core leave no fin at first order. The quad and transconductor bases are AC-coupled from the buffer followers and biased through resistors from VLO and VIF, so an offset of a follower or its sink does not reach them. The tail mirror and the follower sinks of bias_enable feed both halves from one line. The budget therefore covers the core.

## Budget

`tuttle mismatch` reads the sigma of each device from the kit's mismatch libraries: the area factor of npn13G2, the sheet, width and length terms of rppd (r3_cmc), the area term of cap_cmim and the threshold and current factor of the HV MOS devices. A device kind without its figure in the kit files is an error naming it. It then computes what one sigma of each device moves: the VBE of an npn13G2 at its own current (the card scaled by the area factor: IS, IKF and the capacitances with it, re, rb and rth against it, self-heating left out), or the tail current for a tail device or a tail resistor. The quasi-static Gilbert cell of the level chain turns each move into a fin current at the collectors, and the load with the high-pass carries it to the core outputs. A device in one path of the balanced cell, such as RL or a high-pass part, leaves no fin at first order.

The residue is the sum of these phasors, each times an independent standard normal draw, which is a two-dimensional Gaussian. The budget gives its root sum of squares and the median of the largest of 40 draws, computed from the covariance. The budget assumes one draw for each device, because the extracted netlist of the sign-off merges the parallel units of a device into one instance (R24).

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

The drawn samples are 40 schematic runs with the kit's mismatch libraries at seeds 1 to 40 (`tuttle mismatch --simulate`). The budget reads the quad 20 to 25 % low and the tails 18 % high against the runs at +1 sigma. The quasi-static cell leaves out the finite switching time of the quad and the self-heating of the tails, whose smaller thermal resistance at a larger area works against the offset. The tail resistors agree within 3 %, and tests/test_mismatch.py compares them with a hand calculation of a DC difference switched by the quad. The worst of 40 drawn samples is a single draw of the statistic whose median the other two columns give, and it lies 0.9 dB under the median from the runs at +1 sigma.

## Study

`tuttle mismatch --study -j 2` at commit 80eebb9 sizes each variant of the core by the sizer with its margins, where the sizer accepts it, and simulates the schematic: 40 drawn samples of the core testbench at tt, and the xband_source schematic at the five corners and 4, 5 and 6 GHz as `tuttle check` runs it. The 2·fin level is taken at the output follower inputs at the corner and fin where the sizer predicts it weakest. The supply current, VCE and VBC are the largest over the 15 runs, against the largest that the sizer predicts over the five corners.

STUDYTABLE

The DC block and the high-pass each give about 4 dB in the worst sample, and neither costs current. Without the block the tails are no better than a common tail, because the transconductor offset then reaches the output through RD. The quad of one Nx 1 unit saves 2.6 mA of the buffer followers, which drive a smaller base load, and loses 3 dB. The quad of two Nx 2 units gains little, and its base load needs more than the ATE gives for the LO target and more supply current than the ion row holds with its margin. The thesis choices with the high-pass are refused by the sizer: at 4 mA of tail current the collectors cannot take the swing that the loss of the high-pass asks for within the VBC bound.

## Core mismatch row

The core testbench (Core testbench) drives doubler_core at the amplitudes, phase and levels of the design file and loads it with the output followers. The row `out_hd1_mc` in the sign-off configuration takes its hd1 in each of 40 mismatch samples at tt on the extracted netlist, and every sample must reach 26 dBc.

| Netlist | Worst of 40 | Median | Best | Run |
|---|---|---|---|---|
| extracted | 30.51 dBc (sample 34) | | 53.60 dBc | `signoff sim signoff/xband_source.toml core_tran` at commit 80eebb9 |
| schematic | 27.72 dBc | | | `tuttle mismatch --simulate` at commit 80eebb9 |

The extracted and the schematic netlists order their instances differently, so each seed draws other devices in the two, and the worst of 40 moves by a few dB between them as a single draw does. The nominal extracted core reads hd1 of 77.9 to 79.4 dBc over the five corners, so the layout adds no fin residue of its own that counts against the row.

The 40 samples and the nominal run at tt took 44.5 s when held to two cores with `taskset -c 4,5`, the extraction included (`signoff sim signoff/xband_source.toml core_tran --corner tt --samples 40` at commit 80eebb9). The sign-off runs them in every CI run.
