# Sizer and schematic check

`tuttle size` turns a specification (`specs/xband_source.toml` by default) into every device value of xband_source and writes them to `design/xband_source.toml`, together with its tables in `design/xband_source.tables.md`. `tuttle render` renders `cells/*.spice` from the design file, and `tuttle check` simulates the rendered xband_source schematic at the five corners of the specification against the predictions of the sizer and ends with a verdict against the rows of the limits file. `make run` runs the three in turn.

The sizer is split by function. `tuttle.spec` reads and checks the specification and its corners, `tuttle.devices` gives kit device values at a size and corner and snaps drawn sizes to their grids, `tuttle.size` sizes each cell in one function and centres the load, `tuttle.chain` predicts the operating points, signal levels, currents, headroom and start-up at every corner, and `tuttle.report` writes the design file and its tables. The tables begin with the sized values, which give every device with its drawn size, its resistance, capacitance, Nx or total width and its DC current at the typical corner, so that RL or R_REF need not be worked back from the kit.

## Circuit

The four cells and the top cell are rendered from the templates in `src/tuttle/templates/`.

| Cell | Ports | Contents |
|---|---|---|
| `polyphase` | VCC_SW VSS INP INN LOP LON IFP IFN VLO VIF VBN | 50 Ω termination a side to VSS, cmim coupling into the ring, rppd ring bias from VCC_SW, single-stage RC ring with two adjacent inputs on each side, four npn13G2 buffer followers on HV NMOS sinks, cmim coupling into the quad and transconductor bases, rppd base bias from VLO and VIF |
| `doubler_core` | VCC_SW VSS IFP IFN LOP LON OUTP OUTN VTAIL | unchanged topology: degenerated pair with end dummies, npn13G2 tails with emitter resistors, common-centroid quad with dummies, rppd load with cmim shunt |
| `output_buffer` | VCC_SW VSS INP INN OUTP OUTN VBN | two npn13G2 followers on HV NMOS sinks, rppd series match, cmim DC blocking |
| `bias_enable` | VDD VSS EN VCC_SW VTAIL VBN VLO VIF | EN inverter, HV PMOS header with a ramp resistor and a Miller cmim from its gate to VCC_SW, VCC_SW pull-down, reference branch (PMOS enable switch, R_REF, NMOS diode), PMOS mirror side, tail mirror into an npn13G2 tail reference diode with its emitter resistor, level generator, bias pull-downs |
| `xband_source` | VDD VSS INP INN OUTP OUTN EN | the four cells wired together |

The quad and transconductor bases are AC-coupled and biased from one level generator on VCC_SW (R1, R22). A current set by an NMOS mirror flows from VCC_SW through a resistor to VLO, and through an npn13G2 diode and an offset resistor to VIF. VLO follows VCC_SW and sits below it by the allowance of the quad, and VIF sits one VBE and the offset below VLO, so that the transconductor VCE tracks VBE rather than VDD. The ring is biased from VCC_SW through the ring bias resistors, so the buffer followers sit within one ring-bias drop of VDD (R12). Every follower sinks into an HV NMOS mirror, and no npn13G2 current source sits under a follower.

The reference current is (VDD − VGS)/R_REF through the NMOS diode. The NMOS mirrors set the follower sinks and the level current. A PMOS mirror side, fed by one NMOS copy, drives the tail mirror, which feeds the npn13G2 tail reference. The tails copy that reference, with the tail reference resistor set by equation (3.36). The reference therefore takes most of the supply, and the fast corners draw about 20 % more than the typical.

When EN is low the header is off, VCC_SW is held at VSS, VBN and VTAIL are pulled down and the PMOS mirror gates are pulled up. The order of the pull-downs on EN falling (S1) is not designed yet and is listed as `tuttle:review:en_fall`.

## Sizing procedure

Each value comes from one rule. The thesis is "Design of a Built-In Test Equipment for a X-band phased array radar system in SiGe BiCMOS technology".

| Value | Rule | Function |
|---|---|---|
| RD/2 | linear-span rule, equation (3.19), 0.35 V over 4 mA, rounded up to a 25 Ω step, which gives 100 Ω as in the thesis | `tuttle.size.degeneration_half` |
| tail resistors | 0.3 V drop at the current of one tail, half the tail current (headroom budget, section 3.4.1), lowered in 50 mV steps to 0.15 V while an npn13G2 passes the VBC bound at a headroom corner or no VIF keeps the pair and the tails within it | `tuttle.size.size`, `tuttle.size.doubler_core` |
| RL | first from equation (3.20), then moved until the weakest and strongest predicted pout over the corners and the band sit symmetric in the aim window (R7, R19), or lower by the output aim of the current margin | `tuttle.size.first_load`, `tuttle.size.centre_load` |
| ATE drive | the level that puts the LO at the quad bases at `lo.level_dbm` at the weakest corner and fin, at most `pin_dbm` (R29, R32) | `tuttle.size.ate_drive` |
| output aim | lowered by bisection, with the output follower current, while the supply current at a corner is over the ion row less its measured error (R28, R33) | `tuttle.size.hold_rows` |
| load shunt | 20 GHz pole with RL (section 3.4.3) | `tuttle.size.doubler_core` |
| ring R and C | C = 100 fF, R from equation (3.21) at the band centre | `tuttle.size.polyphase` |
| input coupling and ring bias | reactance one tenth, and bias resistance ten times, the ring input impedance of equation (3.22) at the band edge | `tuttle.size.polyphase` |
| base coupling and bias | coupling 20 times the base capacitance, corner 20 times below the band | `tuttle.size.polyphase` |
| buffer follower current | equation (3.1) with K = 7 at the ATE drive, driving the coupling and base at the upper band edge | `tuttle.size.polyphase` |
| output follower current | equation (3.1) with K = 7, driving the series resistor and the DUT half with the target mixer swing, less the output aim | `tuttle.size.output_buffer` |
| series resistors | 50 Ω − (1/gm + re) with re from the model card (R6) | `tuttle.size.output_buffer` |
| output coupling | reactance one tenth of the DUT load at 2·f_low | `tuttle.size.output_buffer` |
| follower Nx | smallest Nx whose IKF/2 carries 1.2 times the current | `tuttle.size.smallest_nx` |
| R_REF | (VDD − VGS − switch drop)/0.2 mA at tt, VGS from the HV MOS table | `tuttle.size.bias_mirrors` |
| tail reference resistor | equation (3.36) solved for R1 at a 1:4 copy | `tuttle.size.bias_mirrors` |
| level resistors | VLO drop from the quad VBC limit at the eight headroom corners, VIF offset in the middle of the window between the transconductor VBC limit and the tail VBC limit | `tuttle.size.level_drop` (VLO), `tuttle.size.level_offset_resistor` (VIF) |
| header width | 50 mV drop at the largest switched current and on-resistance | `tuttle.size.header_device` |
| ramp resistor | VCC_SW slope that keeps the buffer follower VCE under 1.5 V while the ring bias lags by its time constant, and no faster than five of the longest bias time constant, with the gate current at the header plateau charging the 2 pF Miller capacitor and the header's own gate charge | `tuttle.size.ramp` |

The HV MOS figures (VGS of the unit NMOS mirror device, its drain capacitance, the on-resistance, VSG, gate charge and gate-drain charge of the header) are read from `src/tuttle/data/hv_mos.toml`, which `python -m tuttle.characterise` writes from operating-point and transient runs of the kit's models at tt, ss and ff and 0, 27 and 85 °C. The npn13G2 parameters re, nf, is, ikf, the junction capacitances, tf and the base-current terms are read by `tuttle.kit` from the model card at the device Nx, corner and temperature (R6), and the rppd and cmim values from the kit's resistor and capacitor models.

## LO drive

The LO target `lo.level_dbm` is the LO at the quad bases, in dBm on 100 Ω, at the weakest corner and fin. The input network is passive and a matched termination keeps about half of the ATE swing, so the network alone cannot lift the LO much above the level that the ATE gives (R32). The sizer therefore reaches the target by the ATE level. `tuttle.size.ate_drive` computes the LO at every corner and fin through the termination, the ring, the buffer followers and the base coupling (`tuttle.chain.lo_table`), moves the drive by the dB that the weakest LO lacks, and sizes the buffer followers again at the new drive by equation (3.1), until the drive stops moving at a resolution of 0.01 dB. The design file states the drive as `drive_dbm`, and `tuttle check` and the accuracy study drive the ATE at that level. The full testbenches of release 2 must read it from the design file too, and the core testbench drives the core bases directly. A target that needs more than `pin_dbm`, the largest level that the ATE can deliver, is refused with both figures. The gain of the level tables and of `tuttle check` is pout over that drive.

The limits file gives the ATE 0 dBm. The thesis aims for -1 dBm at the quad bases, which needs 2.57 dBm at fast_hot and 6 GHz and is refused at `pin_dbm` = 0 dBm (`tuttle size` at commit eb034ec). The default specification therefore asks for -3.6 dBm, which needs -0.07 dBm. The table gives the LO at each corner at that drive, the weakest of 4, 5 and 6 GHz, from the level chain and from `tuttle check -j 7` at commit 891fa01.

| Corner | LO predicted (dBm) | LO simulated (dBm) | At (GHz) |
|---|---|---|---|
| tt | -3.24 | -3.26 | 6 |
| slow_hot | -2.98 | -3.11 | 6 |
| slow_cold | -2.93 | -2.99 | 6 |
| fast_hot | -3.60 | -3.62 | 6 |
| fast_cold | -3.57 | -3.54 | 6 |

A larger drive also swings the IF bases further, which closes the window in which a VIF keeps the pair and the tails within their VBC bound. The tail resistors then take a smaller drop, 0.25, 0.2 or 0.15 V instead of 0.3 V, whichever first keeps every npn13G2 within the bound at the headroom corners. The default design keeps 0.3 V, and 9 of the 30 points of the accuracy study take 0.25 or 0.2 V.

## Predictions

The level chain is computed from the ATE drive that the sizer states (section LO drive) at every corner and at 4, 5 and 6 GHz (`tuttle.chain.level_table`, which calls `tuttle.chain.levels` for each corner and frequency). The input network (source, termination, coupling, ring bias, ring and the four follower inputs of equation (3.2)) is solved by nodal analysis (`tuttle.chain.ring_voltages`), so the termination loaded by the ring and the phase error of the ring at the band edges are included. The buffer followers see the coupling capacitor in series with the base load, in parallel with the sink drain capacitance (`tuttle.chain.base_network`), and their drive at the bases is given by `tuttle.chain.base_drive`. The Gilbert cell is solved quasi-statically over one period by `tuttle.chain.doubler_current`. The degenerated pair and each quad pair are solved with the VBE law of the model card, including high injection (IKF) and re, and the 2·fin part of the output current is taken. This reduces to equations (3.15) and (2.13) for hard switching, and the switching gain of equation (3.18) is listed beside it. The transconductor poles of equation (3.12), the load pole and the output follower with its series resistor, coupling capacitor and sink capacitance (`tuttle.chain.output_stage`) complete the chain.

### Branch currents

The branch currents are predicted by `tuttle.chain.currents`. The reference current is (VDD − VGS)/R_REF through the NMOS diode and the enable switch. Each HV NMOS and HV PMOS mirror copy passes its W ratio of the diode current times the ratio of a unit copy to its diode at the drain-source voltage of the copy. `tuttle.devices.nmos_drain_ratio` and `tuttle.devices.pmos_drain_ratio` read that ratio from `src/tuttle/data/hv_mos.toml`, where `python -m tuttle.characterise` tabulates a unit copy on the gate of each unit diode (50 to 200 µA for the NMOS, 25 to 200 µA for the PMOS) at drain-source voltages of 0.5 to 3.5 V. The buffer follower sinks sit at the follower emitters, the output sinks at the output follower emitters, the level sink at VIF, the NMOS copy that feeds the PMOS diode at VBP and the tail mirror at VDD − VTAIL. An NMOS copy therefore runs about 4 % above its W ratio for each volt of drain voltage above its diode, and a PMOS copy about 0.7 %.

The tail reference diode takes the PMOS mirror current less its own base current and the base currents of the two tails. Each tail is solved against VTAIL with the VBE law of the model card (IKF, re and rb), its self-heating through rth of the card at Ic·VCE and the forward Early gain 1/(1 − VCB/VEF) with VEF of the card. The tail reference diode is heated at Ic·VBE. The drain voltages, VTAIL and the tail VCE depend on the currents, so the branches are solved again until no branch current moves by more than 1e-9 of itself. An unsized header or level resistor drops nothing, so that `tuttle.size.bias_enable` can size the header and the level resistors from these currents. A copy whose diode current or drain voltage lies outside the table is refused as a prediction error, and a garbled table entry raises `tuttle.devices.TableError`.

The terms below were found by adding them to the previous model one at a time, in the order of the table, for the default design sized at commit 5bc2aed (a script kept outside the repository switched each term off). The NMOS term includes the larger feed of the PMOS side and therefore the larger tail reference.

| Term | tt (mA) | fast_cold (mA) |
|---|---|---|
| W ratios and equation (3.36), as at commit 0f076f2 | 19.400 | 23.480 |
| tails by the VBE law of the card instead of equation (3.36) | −0.210 | −0.224 |
| NMOS copies at their own drain voltage | +0.987 | +1.355 |
| PMOS tail mirror at its own drain voltage | +0.029 | +0.040 |
| base currents of the tail reference and the tails | −0.046 | −0.026 |
| self-heating of the tails and the tail reference | +0.065 | +0.098 |
| Early effect of the tails | +0.001 | +0.001 |
| predicted total | 20.226 | 24.724 |

The table below compares the predicted total (`tuttle.chain.current_table`, the idd of the level table) with the mean supply current of `tuttle check -j 7` at commit 891fa01. The error is the simulated current less the predicted one, in % of the prediction. The prediction does not depend on fin, and the simulated current moves by at most 1 µA over the three fins of a corner.

| Corner | idd predicted (mA) | idd simulated (mA) | Error (%) |
|---|---|---|---|
| tt | 20.226 | 20.222 | -0.02 |
| slow_hot | 16.392 | 16.401 | +0.05 |
| slow_cold | 16.743 | 16.757 | +0.08 |
| fast_hot | 24.118 | 24.127 | +0.04 |
| fast_cold | 24.724 | 24.744 | +0.08 |

An operating-point run of the cells of commit 5bc2aed at zero drive, with a 0 V source in series with the drain of every mirror copy and the collector of every tail and follower (a script kept outside the repository), gives a supply current within 0.01 % of these means. The drive moves the mean supply current by less than 0.01 %, so no large-signal term is included. The same operating points agree with every predicted branch current within 0.35 %. The largest branch errors are those of the tail reference diode (+0.33 %) and the tails (+0.34 %) at slow_hot, because the prediction takes the base currents on VTAIL unheated.

### Input match

The input match is predicted from the same nodal solution of the input network (`tuttle.chain.input_reflection`), as the differential reflection Sdd11 on the 100 Ω of the source, and the tables give the worst of nine frequencies across the band at every corner (`tuttle.chain.match_table`). The default design is predicted at -13.6 dB at fast_hot and 6 GHz, its worst point, and an ac run of the rendered schematic at that corner and frequency reads -13.60 dB (`test_input_match_against_an_ac_run_of_the_schematic`, which holds the two within 0.5 dB). The other corners are predicted at -13.7 to -15.5 dB.

### Headroom and refusals

The headroom table (`tuttle.chain.headroom_table`, one corner at a time by `tuttle.chain.headroom`) gives VCE and VBC of every npn13G2 at the signal peak at 3.135 and 3.465 V, 0 and 85 °C, bcs and wcs, from the DC levels of each corner plus the largest swing over the band. The sizer refuses a specification when the aim window cannot hold the corner spread, when the LO target needs more drive than `pin_dbm`, when a row of the limits file cannot hold its margin (section Margins on the specification rows), when a current exceeds the limit, when a VCE or VBC exceeds its limit, when no VIF satisfies both VBC limits, or when the ramp plus five bias time constants (`tuttle.chain.startup`) exceeds the start-up bound. A missing VIF at the smallest tail drop is refused by `tuttle.size.level_offset_resistor` while the level resistors are sized, and the other bounds by `tuttle.chain.check_limits` on the sized design. Three sizes are refused while the cells are sized: a follower current that no Nx up to 8 carries (`tuttle.size.smallest_nx`), buffer followers that leave no VCE for the VCC_SW ramp (`tuttle.size.ramp`) and a resistor shorter than 0.5 µm at 16 µm of width (`tuttle.devices.resistor`). A malformed specification is an error that names the key (`tuttle.spec.check_spec`). Nothing is written in either case.

The planted faults of R9 are predicted at every corner by `tuttle.chain.fault_table`, which runs the level chain on a transformed copy of the design rather than on flags inside the physics. `tuttle.chain.tail_w_halved` halves the tail mirror W in a copy of the design values, and `tuttle.chain.ppf_r_doubled` draws each ring resistor as two rppd in series. With the tail mirror W halved the pout crosses -22 dBm at slow_hot and 6 GHz only (-22.26 dBm in the tables of commit eb034ec). With the ring resistance doubled no corner falls under -22 dBm (weakest -21.27 dBm), because a balanced quad keeps producing 2·fin at any I/Q phase (thesis, section 2.4 and equation (2.13)).

The rival design of the thesis, an input follower pair driving the ring, needs 6.76 mA a follower by equation (3.1) for the 325 Ω ring, which takes the strongest corner to 40.9 mA against the 25 mA limit (`tuttle.chain.rival`, tables of commit eb034ec). The default design leaves 0.28 mA under the limit at fast_cold, so the pair would fit only with a ring of about 19 kΩ, whose input pole would fall well inside the band. It is reported by the sizer and not built.

## Margins on the specification rows

The sizer holds the pout, gain and ion rows of the limits file by its measured prediction error at each corner (R28, R31, R33, R35). `tuttle check --errors` sizes the default specification and the study points 3, 7, 14, 22 and 27, which spread over the output, LO, load and band axes, simulates each at the five corners and at the three fins of its band (90 runs), and writes the largest error of pout, gain and supply current at each corner to `src/tuttle/data/prediction_errors.toml`. The designs of that run are sized without the margins, as in the accuracy study. The table below is that file as written by `tuttle check --errors -j 7` at commit 1db3195 (140 s on 7 workers). The error is the simulated figure less the predicted one. The gain error equals the pout error because both runs subtract the same drive.

| Corner | pout and gain error (dB) | Design and fin | Supply-current error (%) | Design and fin |
|---|---|---|---|---|
| tt | -0.470 | default, 6 GHz | -0.033 | point 3, 3.974 GHz |
| slow_hot | -0.797 | point 27, 5.879 GHz | +0.082 | point 7, 6.103 GHz |
| slow_cold | -0.599 | point 27, 5.879 GHz | +0.102 | point 7, 6.103 GHz |
| fast_hot | -0.411 | default, 6 GHz | +0.050 | point 7, 6.103 GHz |
| fast_cold | -0.331 | default, 6 GHz | +0.090 | point 7, 6.103 GHz |

For a specification sized against the limits file, `tuttle.size.hold_rows` takes the magnitude of each error as the margin at its corner. The weakest pout of a corner must stay above the pout row by the pout margin there, and the strongest gain under the gain row by the gain margin, whatever the aim window of the specification. A specification that misses either is refused with the corner, the figure and the margin. The supply current at a corner must stay under the ion row less its margin there. With the default tail current only the output followers can give up current, so a current over its margin lowers the output aim, and with it the swing for which equation (3.1) sizes the output followers. The least lowering that holds the current is found by bisection to 0.05 dB. The aim goes no lower than the pout floor of the weakest corner (the pout row plus its margin) or the low edge of the aim window, whichever is higher, and a specification that reaches that edge first is refused with the ion row and that edge named, together with the pout floor. The accuracy study sizes without these margins, because its targets run past the rows on purpose, and its report says so.

The default design holds every margin without a lowered aim. Its slack is 0.78 dB on the pout row at slow_hot and 6 GHz (-20.42 dBm predicted against a floor of -21.20 dBm), 1.13 dB on the gain row at fast_cold and 4 GHz (-16.46 dB against a ceiling of -15.33 dB), and 0.25 mA on the ion row at fast_cold (24.72 mA against 24.98 mA), from the tables of commit eb034ec.

The DUT loads that the default specification accepts were found by `tuttle size --loads` at commit eb034ec, from 60 to 200 Ω in 5 Ω steps, from 88 to 96 Ω in 1 Ω steps and from 200 to 1000 Ω in 20 Ω steps. Every load from 92 to 540 Ω of those tried is accepted. Below 92 Ω the output followers draw more than the ion row less its margin at fast_cold, even with the output lowered to the low edge of the aim window (25.00 mA against 24.98 mA at 91 Ω). From 560 Ω the output follower XQO1 passes 1.5 V of VCE at 3.465 V and 0 °C.

The 75 Ω specification of the design review was refused with 25.52 mA at fast_cold against 24.98 mA, with the output lowered by 0.52 dB to the low edge of the aim window (-21 dBm), above the pout floor of -21.20 dBm at slow_hot. The specification with a window that reaches the pout row (`tests/cases/size/window_at_row.toml`) was refused with its weakest pout at -21.44 dBm at slow_hot against the floor of -21.20 dBm. Both were accepted at commit 0f076f2, the second with its weakest corner predicted at -21.52 dBm, and both tests fail there.

From commit b2e5ae4 on, whose tails take 2.5 mA in place of 4 mA, both are sized with the error table above. The 75 Ω specification draws 22.37 mA at fast_cold. The window specification, which takes the choices of the default beside its 3.5 mA tail, has its weakest pout at -21.07 dBm at fast_hot against a floor of -21.59 dBm there. The refusal with the ion row and the window edge is held by the default specification with a 46 Ω DUT (`tests/cases/size/load_46_ohm.toml`), which is refused with 25.20 mA at fast_cold against 24.98 mA, with the output lowered by 0.77 dB to the low edge of the aim window.

## Schematic check

`tuttle check` runs 15 transient simulations of the schematic (five corners, 4, 5 and 6 GHz), one ngspice process with one thread each, with the ATE at the stated drive and the DUT of the architecture. Each run settles for 150 periods of fin and then takes two coherent windows of 16 periods at 64 points a period. The 2·fin power of the two windows must agree within 0.05 dB. The largest VCE comes from the VCE checker over every collector and emitter net of the run. The LO is the fin tone at the quad bases in dBm on 100 Ω.

The figures below were printed by `tuttle check -j 7` at commit 891fa01 (15 runs, 26 s on 7 workers).

| corner | fin GHz | pout dBm pred | sim | LO dBm pred | sim | conversion dB pred | sim | mixer mVpp pred | sim | idd mA pred | sim | VCE max V pred | sim | hd1 dBc | run s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | -17.25 | -17.53 | -3.08 | -3.06 | -8.34 | -8.41 | 249.4 | 244.7 | 20.226 | 20.222 | 1.209 | 1.193 | 99.1 | 8.1 |
| tt | 5 | -17.67 | -18.03 | -3.16 | -3.16 | -8.65 | -8.75 | 238.6 | 232.8 | 20.226 | 20.222 | 1.209 | 1.192 | 97.9 | 8.2 |
| tt | 6 | -18.37 | -18.84 | -3.24 | -3.26 | -9.23 | -9.37 | 221.5 | 214.5 | 20.226 | 20.222 | 1.209 | 1.191 | 97.9 | 8.1 |
| slow_hot | 4 | -18.57 | -19.02 | -2.78 | -2.84 | -9.25 | -9.42 | 231.5 | 223.6 | 16.392 | 16.401 | 1.185 | 1.160 | 98.3 | 9.7 |
| slow_hot | 5 | -19.39 | -19.98 | -2.88 | -2.97 | -9.90 | -10.15 | 212.7 | 203.0 | 16.392 | 16.401 | 1.185 | 1.159 | 98.8 | 9.5 |
| slow_hot | 6 | -20.42 | -21.19 | -2.98 | -3.11 | -10.77 | -11.10 | 190.9 | 179.7 | 16.392 | 16.401 | 1.185 | 1.159 | 100.0 | 9.5 |
| slow_cold | 4 | -17.72 | -18.05 | -2.76 | -2.76 | -8.64 | -8.73 | 249.9 | 244.2 | 16.743 | 16.757 | 1.195 | 1.122 | 97.2 | 8.8 |
| slow_cold | 5 | -18.50 | -18.95 | -2.85 | -2.88 | -9.28 | -9.42 | 230.0 | 222.9 | 16.743 | 16.757 | 1.195 | 1.136 | 97.6 | 8.9 |
| slow_cold | 6 | -19.51 | -20.11 | -2.93 | -2.99 | -10.14 | -10.35 | 206.7 | 198.1 | 16.743 | 16.757 | 1.195 | 1.151 | 98.6 | 8.9 |
| fast_hot | 4 | -17.35 | -17.63 | -3.44 | -3.43 | -8.51 | -8.58 | 234.6 | 230.0 | 24.118 | 24.127 | 1.422 | 1.412 | 103.9 | 8.5 |
| fast_hot | 5 | -17.46 | -17.79 | -3.52 | -3.52 | -8.52 | -8.60 | 232.4 | 227.1 | 24.118 | 24.127 | 1.422 | 1.411 | 100.3 | 8.6 |
| fast_hot | 6 | -17.85 | -18.26 | -3.60 | -3.62 | -8.80 | -8.92 | 223.1 | 216.9 | 24.118 | 24.127 | 1.422 | 1.410 | 99.1 | 8.7 |
| fast_cold | 4 | -16.53 | -16.76 | -3.42 | -3.36 | -7.89 | -7.93 | 253.5 | 249.6 | 24.724 | 24.744 | 1.278 | 1.269 | 103.6 | 8.4 |
| fast_cold | 5 | -16.59 | -16.86 | -3.50 | -3.45 | -7.87 | -7.91 | 252.0 | 247.8 | 24.724 | 24.744 | 1.278 | 1.268 | 99.4 | 8.3 |
| fast_cold | 6 | -16.96 | -17.29 | -3.57 | -3.54 | -8.14 | -8.20 | 242.4 | 237.5 | 24.724 | 24.744 | 1.278 | 1.267 | 98.0 | 8.3 |

The misses of the sizer's own aims are listed apart and do not change the exit status. The one of this run is pout at slow_hot and 6 GHz, -21.19 dBm simulated against the aim of at least -21 dBm (-20.42 dBm predicted), which is also listed in `signoff/pending`. The check ends with its verdict against the rows of the limits file, which the same run printed as follows.

```
verdict against signoff/xband_source.limits.toml: 5 of 5 simulated rows met, 12 rows judged elsewhere or stretch
pout         >= -22 dBm    worst -21.19 dBm at slow_hot, 6 GHz               pass
gain         <= -15 dB     worst -16.69 dB at fast_cold, 4 GHz               pass
hd1          >= 20 dBc     worst 97.17 dBc at slow_cold, 4 GHz               pass
hd1_mc       >= 20 dBc     40 mismatch samples, judged by the tran bench     not simulated
ion          <= 25 mA      worst 24.74 mA at fast_cold, 6 GHz                pass
vce_on       <= 1.5 V      worst 1.412 V at fast_hot, 4 GHz                  pass
s11          <= -10 dB     judged by the sp bench                            not simulated
t_on         <= 200 ns     judged by the startup bench                       not simulated
vce_start    <= 1.5 V      judged by the startup bench                       not simulated
ioff         <= 1 uA       judged by the ioff bench                          not simulated
vce_off      <= 1.5 V      judged by the ioff bench                          not simulated
op1db        >= -14 dBm    judged by the p1db bench                          not simulated (stretch, gates nothing)
hd3          >= 30 dBc     worst 97.15 dBc at slow_cold, 4 GHz               pass (stretch, gates nothing)
area         <= 50000 um2  judged by the layout of xband_source              not simulated (stretch, gates nothing)
pout_mc      >= -22 dBm    40 mismatch samples, judged by the tran bench     not simulated (stretch, gates nothing)
s22          <= -10 dB     judged by the sp bench                            not simulated (stretch, gates nothing)
off_loading  <= -10 dB     judged by the sp_off bench                        not simulated (stretch, gates nothing)
```

The prediction is optimistic by 0.23 to 0.77 dB in pout. At commit 7c72fe3, before the level chain counted the extrinsic base-collector junction of npn13G2 and the output follower input across the mixer load, it was optimistic by 0.4 to 1.3 dB (Accuracy study, section What limits the prediction). The error still grows with frequency and is largest at slow_hot, where the margin of the pout row covers it. The supply current is predicted within 0.1 % (section Branch currents) and the LO within 0.13 dB.

## Second simulations

The figures that signoff does not simulate were compared once with a second simulation. The start-up run below is of the design of commit d3ac4ff. The same run of commit 565fa36 gave a 44.2 ns ramp against 33.9 ns predicted, bias lines within 1 % 71.5 to 93.0 ns after EN against 67.8 ns, and 1.325 V of VCE.

| Figure | Sizer | Simulation | Run |
|---|---|---|---|
| VCC_SW ramp, 10 to 90 % | 35.8 ns | 46.7 ns | xband_source schematic at tt, EN rising at 5 ns with the ATE at 5 GHz, 150 ns at a 5 ps step |
| ramp plus five bias time constants | 71.7 ns | VBN, VTAIL, VLO and VIF within 1 % of their final values 75.5 to 97.0 ns after EN | the same run |
| largest VCE through the enable edge | at most 1.5 V by the ramp rule | 1.321 V on XPPF.XQF0 at 64 ns | the same run, VCE checker |
| worst input Sdd11 | -13.6 dB at fast_hot, 6 GHz | -13.60 dB | ac run of the rendered schematic of commit 891fa01 at fast_hot and 6 GHz, in `test_input_match_against_an_ac_run_of_the_schematic` |
| LO at the quad bases and supply current | the level chain and the branch currents | within 0.13 dB and 0.1 % at 15 points | `tuttle check -j 7` at commit 891fa01 (sections LO drive and Branch currents) |
| pout with the tail mirror W halved | -18.94 dBm at tt, 5 GHz and -22.13 dBm at slow_hot, 6 GHz | -19.41 dBm and -23.37 dBm | the check runs at those two points with `tail_mirror.w` halved in a copy of the design (commit 7c72fe3, whose core and mirrors equal those of 565fa36). The resized design of commit d3ac4ff predicts -22.35 dBm at slow_hot, 6 GHz, and this run was not repeated on it |

The ramp is 1.3 times slower than predicted. The prediction takes the gate current at a plateau halfway between the header VSG at a tenth of its current and at its full current, and the gate-source charge over that VSG span, while the gate in the run keeps falling through the whole ramp (2.95 V at 10 ns, 2.22 V at 60 ns). The bias lines settle later than the prediction, but within the 150 ns bound. The run also shows VCC_SW coupled down to -0.18 V at 10 ns, when the supply pull-down has released and the falling gate pulls VCC_SW through the Miller capacitor. Before the Miller capacitor was added (commit fb9d259), the same run gave a 2.9 ns ramp and 2.49 V of VCE on a buffer follower (R2), which is why the ramp is now set by the follower VCE.

## Run times

Sizing plus rendering the default specification takes 3.1 s (`time (tuttle size -q && tuttle render)` at commit 891fa01, one process each, on this machine). The drive search, the tail drop and the margins take most of it, and a specification whose current needs a lowered aim takes 2 to 3 s more for the bisection. One schematic check run takes 8 to 10 s of one thread (run column of `tuttle check` at commit 891fa01), and the 15 runs take 26 s on 7 workers. `tuttle check --errors` takes 140 s on 7 workers for its 90 runs. `tuttle check` is not part of `make test`; `make run` runs it.
