# Sizer and schematic check

`tuttle size` turns a specification (`specs/xband_source.toml` by default) into every device value of xband_source and writes them to `design/xband_source.toml`, together with its tables in `design/xband_source.tables.md`. `tuttle render` renders `cells/*.spice` and the core testbench `benches/core_tran.sp` from the design file, and `tuttle check` simulates the rendered xband_source schematic at the five corners of the specification against the predictions of the sizer and ends with a verdict against the rows of the limits file. `make run` runs the three in turn.

The sizer is split by function. `tuttle.spec` reads and checks the specification and its corners, `tuttle.devices` gives kit device values at a size and corner and snaps drawn sizes to their grids, `tuttle.size` sizes each cell in one function and centres the load, `tuttle.chain` predicts the operating points, signal levels, currents, headroom and start-up at every corner, and `tuttle.report` writes the design file and its tables. The tables begin with the sized values, which give every device with its drawn size, its resistance, capacitance, Nx or total width and its DC current at the typical corner, so that RL or R_REF need not be worked back from the kit.

## Circuit

The four cells and the top cell are rendered from the templates in `src/tuttle/templates/`.

| Cell | Ports | Contents |
|---|---|---|
| `polyphase` | VCC_SW VSS INP INN LOP LON IFP IFN VLO VIF VBN | 50 Ω termination a side to VSS, cmim coupling into the ring, rppd ring bias from VCC_SW, single-stage RC ring with two adjacent inputs on each side, four npn13G2 buffer followers on HV NMOS sinks, cmim coupling into the quad and transconductor bases, rppd base bias from VLO and VIF |
| `doubler_core` | VCC_SW VSS IFP IFN LOP LON OUTP OUTN VTAIL | degenerated pair (XQ1, XQ2) with end dummies, the degeneration in two rppd halves (XRD1, XRD2) with a DC block of two cmim in series (XCD1, XCD2) whose bottom plates share the middle node DM, an rppd from DM to VSS (XRDM), npn13G2 tails of Nx 4 (XQ7, XQ8) with emitter resistors, common-centroid quad with dummies, rppd load with cmim shunt on LP and LN, and a first-order fin high-pass of series cmim (XCH1, XCH2) and shunt rppd to VCC_SW (XRH1, XRH2) from LP and LN to OUTP and OUTN, the output follower bases |
| `output_buffer` | VCC_SW VSS INP INN OUTP OUTN VBN | two npn13G2 followers on HV NMOS sinks, rppd series match, cmim DC blocking |
| `bias_enable` | VDD VSS EN VCC_SW VTAIL VBN VLO VIF | EN inverter, HV PMOS header with a ramp resistor and a Miller cmim from its gate to VCC_SW, VCC_SW pull-down, reference branch (PMOS enable switch, R_REF, NMOS diode), PMOS mirror side, tail mirror into an npn13G2 tail reference diode with its emitter resistor, level generator, bias pull-downs |
| `xband_source` | VDD VSS INP INN OUTP OUTN EN | the four cells wired together |

The quad and transconductor bases are AC-coupled and biased from one level generator on VCC_SW (R1, R22). A current set by an NMOS mirror flows from VCC_SW through a resistor to VLO, and through an npn13G2 diode and an offset resistor to VIF. VLO follows VCC_SW and sits below it by the allowance of the quad, and VIF sits one VBE and the offset below VLO, so that the transconductor VCE tracks VBE rather than VDD. The ring is biased from VCC_SW through the ring bias resistors, so the buffer followers sit within one ring-bias drop of VDD (R12). Every follower sinks into an HV NMOS mirror, and no npn13G2 current source sits under a follower.

The degeneration of the transconductor is blocked at DC, so each half carries its own tail current and the VBE mismatch of the pair leaves no DC difference for the quad to turn into fin. The block is split into two caps about DM, which the differential signal leaves at rest, so that E1 and E2 see the same parasitics, and XRDM gives DM its DC level. The fin high-pass passes 2·fin to the output followers and attenuates fin, and its shunt resistors bias the follower bases from VCC_SW. The reasons for these choices and for the tail current, span, load pole and high-pass corner of the specification are given in Fundamental rejection under mismatch, section Design.

The reference current is (VDD − VGS)/R_REF through the NMOS diode. The NMOS mirrors set the follower sinks and the level current. A PMOS mirror side, fed by one NMOS copy, drives the tail mirror, which feeds the npn13G2 tail reference. The tails copy that reference, with the tail reference resistor set by equation (3.36). Every branch current is therefore a ratio of the reference current. The reference, the PMOS feed, the tail reference and the level generator together take 1.04 mA of the 17.29 mA at tt, and the output followers (7.82 mA) and the buffer followers (5.92 mA) take most of the supply. The fast corners draw 20.57 and 21.07 mA, 19 and 22 % more than tt (branch current table of the design tables at commit 80eebb9).

When EN is low the header is off, VCC_SW is held at VSS, VBN and VTAIL are pulled down and the PMOS mirror gates are pulled up. The order of the pull-downs on EN falling (S1) is not designed yet and is listed as `tuttle:review:en_fall`, so the present design fails the vce_off and vce_start rows after an enabled period. EN is a CMOS input on VDD. It is driven to VDD to enable the source and to VSS to disable it, and a 1.2 V or 1.8 V logic level does not enable it at every corner.

## Sizing procedure

Each sized value comes from one rule, given in the first table below. The rules start from the choices of the specification (`[choices]`) and from the fixed constants of `tuttle.size`, which are given with their reasons in the second table. The thesis is "Design of a Built-In Test Equipment for a X-band phased array radar system in SiGe BiCMOS technology".

| Value | Rule | Function |
|---|---|---|
| tail current | `choices.tail_current_ma`, 2.5 mA, shared by the two tails | `tuttle.size.doubler_core` |
| RD/2 | linear-span rule, equation (3.19), `choices.degeneration_span_v` of 0.125 V over the 2.5 mA tail current, rounded up to a 25 Ω step, which gives 50 Ω. XRD1 and XRD2 are each drawn at RD/2 | `tuttle.size.degeneration_half` |
| DC block | XCD1 and XCD2 in series have a reactance of RD/2 at the low band edge, so each is drawn at twice that series value | `tuttle.size.doubler_core` |
| DM bias | XRDM gives DM a 5 ns time constant with the two caps on it | `tuttle.size.doubler_core` |
| tail resistors | 0.3 V drop at the current of one tail, half the tail current (headroom budget, section 3.4.1), lowered in 50 mV steps to 0.15 V while an npn13G2 passes the VBC bound at a headroom corner or no VIF keeps the pair and the tails within it | `tuttle.size.size`, `tuttle.size.doubler_core` |
| RL | first from equation (3.20), then moved until the weakest and strongest predicted pout over the corners and the band sit symmetric in the aim window (R7, R19), or lower by the output aim of the current margin. The level chain counts 33 fF of wiring on each load net while RL is centred | `tuttle.size.first_load`, `tuttle.size.centre_load` |
| load shunt | `choices.load_pole_ghz`, a 60 GHz pole with RL (section 3.4.3). The wiring and the quad collectors are not taken off the drawn cap | `tuttle.size.doubler_core` |
| fin high-pass | XRH1 and XRH2 equal RL, and XCH1 and XCH2 put the corner of the high-pass at `choices.highpass_ghz`, 15 GHz, with them | `tuttle.size.doubler_core` |
| ATE drive | the level that puts the LO at the quad bases at `lo.level_dbm` at the weakest corner and fin, at most `pin_dbm` (R29, R32) | `tuttle.size.ate_drive` |
| output aim | lowered by bisection, with the output follower current, while the supply current at a corner is over the ion row less its measured error (R28, R33) | `tuttle.size.hold_rows` |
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

| Constant | Value | Reason |
|---|---|---|
| `PAIR`, `QUAD`, `LE` | pair of Nx 1 with two units a side and two end dummies, quad of Nx 1 with two units a device and four dummies, emitters of 0.9 µm | the devices that the layout of doubler_core is drawn for |
| `TAIL_NX` | 4 | the quad and the tails run at a low current density, where the area mismatch of the kit moves VBE least (Fundamental rejection under mismatch, section Design) |
| `FOLLOWER_NX` | 1, 2, 4, 8 | the follower sizes that `tuttle.size.smallest_nx` tries, smallest first |
| `HEADER_FINGER_W`, `HEADER_FINGERS` | 50 µm in 5 fingers | the header is drawn as a whole number of these devices |
| `REFERENCE_UA`, `LEVEL_UA` | 200 µA and 300 µA | chosen bias currents in whole units of the 100 µA HV NMOS mirror device. No rule sets them |
| `TAIL_REFERENCE_RATIO` | 4 | the tail reference carries a quarter of the current of one tail, equation (3.36) |
| `RING_RATIO`, `COUPLING_RATIO`, `CORNER_RATIO` | 10, 20, 20 | the coupling and bias rules of the polyphase and output_buffer rows above |
| `DEGENERATION_CAP_RATIO` | 2 | the DC block has a reactance of RD over this ratio at the low band edge |
| `BLOCK_BIAS_S` | 5 ns | the time constant of DM, which only sets the DC level of a node that the differential signal leaves at rest |
| `HIGHPASS_SHUNT_RATIO` | 1 | the high-pass shunt equals RL |
| `LOAD_WIRING_F` | 33 fF | the wiring of each load net in the extracted layout (doubler_core layout, section Capacitance balance) |
| `RAMP_CAP` | 2 pF | the Miller capacitor that sets the VCC_SW slope (section Second simulations) |

The HV MOS figures (VGS of the unit NMOS mirror device, its drain capacitance, the on-resistance, VSG, gate charge and gate-drain charge of the header) are read from `src/tuttle/data/hv_mos.toml`, which `python -m tuttle.characterise` writes from operating-point and transient runs of the kit's models at tt, ss and ff and 0, 27 and 85 °C. The npn13G2 parameters re, nf, is, ikf, the junction capacitances, tf and the base-current terms are read by `tuttle.kit` from the model card at the device Nx, corner and temperature (R6), and the rppd and cmim values from the kit's resistor and capacitor models.

## LO drive

The LO target `lo.level_dbm` is the LO at the quad bases, in dBm on 100 Ω, at the weakest corner and fin. The input network is passive and a matched termination keeps about half of the ATE swing, so the network alone cannot lift the LO much above the level that the ATE gives (R32). The sizer therefore reaches the target by the ATE level. `tuttle.size.ate_drive` computes the LO at every corner and fin through the termination, the ring, the buffer followers and the base coupling (`tuttle.chain.lo_table`), moves the drive by the dB that the weakest LO lacks, and sizes the buffer followers again at the new drive by equation (3.1), until the drive stops moving at a resolution of 0.01 dB. The design file states the drive as `drive_dbm`, and `tuttle check` and the accuracy study drive the ATE at that level. The core testbench drives the core bases directly at the LO and IF that the level chain gives at tt and 5 GHz for that drive, from the table `[core_bench]` of the design file (doubler_core testbench, section Testbench). The tran bench of xband_source (`xband_source:spec:pout`) must read the drive from the design file too. A target that needs more than `pin_dbm`, the largest level that the ATE can deliver, is refused with both figures. The gain of the level tables and of `tuttle check` is pout over that drive.

The limits file gives the ATE 0 dBm. The thesis aims for -1 dBm at the quad bases, which needs 2.56 dBm at fast_hot and 6 GHz and is refused at `pin_dbm` = 0 dBm (`tuttle size` of the default specification with `lo.level_dbm = -1.0`, commit 80eebb9). The default specification therefore asks for -3.6 dBm, which needs -0.10 dBm. The table gives the LO at each corner at that drive, the weakest of 4, 5 and 6 GHz, from the level chain and from `tuttle check -j 3` at commit 80eebb9.

| Corner | LO predicted (dBm) | LO simulated (dBm) | At (GHz) |
|---|---|---|---|
| tt | -3.24 | -3.29 | 6 |
| slow_hot | -2.98 | -3.13 | 6 |
| slow_cold | -2.93 | -3.02 | 6 |
| fast_hot | -3.60 | -3.65 | 6 |
| fast_cold | -3.57 | -3.57 | 6 |

A larger drive also swings the IF bases further, which closes the window in which a VIF keeps the pair and the tails within their VBC bound. The tail resistors then take a smaller drop, 0.25, 0.2 or 0.15 V instead of 0.3 V, whichever first keeps every npn13G2 within the bound at the headroom corners. The default design keeps 0.3 V. In the accuracy study at commit 80eebb9, 9 of the 28 points that the sizer accepts take 0.25, 0.2 or 0.15 V, and point 7 is refused with 0.15 V (Accuracy study, section Results).

## Predictions

The level chain is computed from the ATE drive that the sizer states (section LO drive) at every corner and at 4, 5 and 6 GHz (`tuttle.chain.level_table`, which calls `tuttle.chain.levels` for each corner and frequency). The input network (source, termination, coupling, ring bias, ring and the four follower inputs of equation (3.2)) is solved by nodal analysis (`tuttle.chain.ring_voltages`), so the termination loaded by the ring and the phase error of the ring at the band edges are included. The buffer followers see the coupling capacitor in series with the base load, in parallel with the sink drain capacitance (`tuttle.chain.base_network`), and their drive at the bases is given by `tuttle.chain.base_drive`. The Gilbert cell is solved quasi-statically over one period by `tuttle.chain.doubler_current`. The degenerated pair and each quad pair are solved with the VBE law of the model card, including high injection (IKF) and re, with the magnitude of RD and its DC block at fin (`tuttle.chain.degeneration`), and the 2·fin part of the output current is taken. This reduces to equations (3.15) and (2.13) for hard switching, and the switching gain of equation (3.18) is listed beside it. The transconductor poles of equation (3.12) and `tuttle.chain.output_stage` complete the chain. The output stage loads RL with the load shunt, the quad collectors (their base-collector and substrate junctions) and the wiring of the load net, and with the fin high-pass, whose shunt resistor is loaded by the output follower input. The follower drives its series resistor, coupling capacitor, sink capacitance and the DUT half.

The sizer counts 33 fF of wiring on each load net (`tuttle.size.LOAD_WIRING_F`), because the layout adds it. `tuttle check`, the accuracy study and the mismatch budget simulate the schematic, which has no wiring, so they compare with a prediction without it (`tuttle.chain.schematic`). At tt and 5 GHz the level chain gives 228.0 mVpp at the output follower bases with the wiring (design tables at commit 80eebb9) and 256.2 mVpp without it (`tuttle check -j 3` at commit 80eebb9). Beside the mixer swing at the output follower bases, the level table gives the swing at the load nets (load mVpp), the loss of the high-pass at 2·fin (high-pass dB) and the rejection of fin against 2·fin that the load and the high-pass give together (fin rejection dB).

### Branch currents

The branch currents are predicted by `tuttle.chain.currents`. The reference current is (VDD − VGS)/R_REF through the NMOS diode and the enable switch. Each HV NMOS and HV PMOS mirror copy passes its W ratio of the diode current times the ratio of a unit copy to its diode at the drain-source voltage of the copy. `tuttle.devices.nmos_drain_ratio` and `tuttle.devices.pmos_drain_ratio` read that ratio from `src/tuttle/data/hv_mos.toml`, where `python -m tuttle.characterise` tabulates a unit copy on the gate of each unit diode (50 to 200 µA for the NMOS, 25 to 200 µA for the PMOS) at drain-source voltages of 0.5 to 3.5 V. The buffer follower sinks sit at the follower emitters, the output sinks at the output follower emitters, the level sink at VIF, the NMOS copy that feeds the PMOS diode at VBP and the tail mirror at VDD − VTAIL. An NMOS copy therefore runs about 4 % above its W ratio for each volt of drain voltage above its diode, and a PMOS copy about 0.7 %.

The tail reference diode takes the PMOS mirror current less its own base current and the base currents of the two tails. Each tail is solved against VTAIL with the VBE law of the model card (IKF, re and rb), its self-heating through rth of the card at Ic·VCE and the forward Early gain 1/(1 − VCB/VEF) with VEF of the card. The tail reference diode is heated at Ic·VBE. The drain voltages, VTAIL and the tail VCE depend on the currents, so the branches are solved again until no branch current moves by more than 1e-9 of itself. An unsized header or level resistor drops nothing, so that `tuttle.size.bias_enable` can size the header and the level resistors from these currents. A copy whose diode current or drain voltage lies outside the table is refused as a prediction error, and a garbled table entry raises `tuttle.devices.TableError`.

The table below compares the predicted total (`tuttle.chain.current_table`, the idd of the level table, which the wiring does not change) with the supply current of `tuttle check -j 3` at commit 80eebb9, averaged over the three fins of a corner. The error is the simulated current less the predicted one, in % of the prediction. The prediction does not depend on fin, and the simulated current moves by at most 1 µA over the three fins of a corner. The prediction has no large-signal term.

| Corner | idd predicted (mA) | idd simulated (mA) | Error (%) |
|---|---|---|---|
| tt | 17.286 | 17.284 | -0.01 |
| slow_hot | 14.069 | 14.082 | +0.09 |
| slow_cold | 14.341 | 14.354 | +0.09 |
| fast_hot | 20.573 | 20.585 | +0.06 |
| fast_cold | 21.065 | 21.079 | +0.07 |

### Input match

The input match is predicted from the same nodal solution of the input network (`tuttle.chain.input_reflection`), as the differential reflection Sdd11 on the 100 Ω of the source, and the tables give the worst of nine frequencies across the band at every corner (`tuttle.chain.match_table`). The default design is predicted at -13.6 dB at fast_hot and 6 GHz, its worst point, and an ac run of the rendered schematic at that corner and frequency reads -13.60 dB (the run of `test_input_match_against_an_ac_run_of_the_schematic` at commit 80eebb9, which holds the two within 0.5 dB). The other corners are predicted at -13.7 to -15.5 dB (design tables at commit 80eebb9).

### Headroom and refusals

The headroom table (`tuttle.chain.headroom_table`, one corner at a time by `tuttle.chain.headroom`) gives VCE and VBC of every npn13G2 at the signal peak at 3.135 and 3.465 V, 0 and 85 °C, bcs and wcs, from the DC levels of each corner plus the largest swing over the band. The sizer refuses a specification when the aim window cannot hold the corner spread, when the LO target needs more drive than `pin_dbm`, when a row of the limits file cannot hold its margin (section Margins on the specification rows), when a current exceeds the limit, when a VCE or VBC exceeds its limit, when no VIF satisfies both VBC limits, or when the ramp plus five bias time constants (`tuttle.chain.startup`) exceeds the start-up bound. A missing VIF at the smallest tail drop is refused by `tuttle.size.level_offset_resistor` while the level resistors are sized, and the other bounds by `tuttle.chain.check_limits` on the sized design. Three sizes are refused while the cells are sized: a follower current that no Nx up to 8 carries (`tuttle.size.smallest_nx`), buffer followers that leave no VCE for the VCC_SW ramp (`tuttle.size.ramp`) and a resistor shorter than 0.5 µm at 16 µm of width (`tuttle.devices.resistor`). A malformed specification is an error that names the key (`tuttle.spec.check_spec`). Nothing is written in either case.

The planted faults of R9 are predicted at every corner by `tuttle.chain.fault_table`, which runs the level chain on a transformed copy of the design rather than on flags inside the physics. `tuttle.chain.tail_w_halved` halves the tail mirror W in a copy of the design values, and `tuttle.chain.ppf_r_doubled` draws each ring resistor as two rppd in series. In the design tables at commit 80eebb9, the tail mirror W halved takes the pout under -22 dBm at every corner, at its weakest fin, by the least at fast_cold (-22.93 dBm at 4 GHz) and by the most at slow_hot (-24.70 dBm at 6 GHz). The ring resistance doubled costs less, because a balanced quad keeps producing 2·fin at any I/Q phase (thesis, section 2.4 and equation (2.13)). It takes the pout under -22 dBm at slow_hot and 6 GHz only (-22.35 dBm), and the weakest pout of the other corners is -21.69 dBm (slow_cold, 6 GHz).

The rival design of the thesis, an input follower pair driving the ring, needs 6.74 mA a follower by equation (3.1) for the 325 Ω ring, which takes the strongest corner to 37.2 mA against the 25 mA limit (`tuttle.chain.rival`, design tables at commit 80eebb9). The pair would fit only with a ring of about 1335 Ω. It is reported by the sizer and not built.

## Margins on the specification rows

The sizer holds the pout, gain and ion rows of the limits file by its measured prediction error at each corner (R28, R31, R33, R35). `tuttle check --errors` sizes the default specification and the study points 2, 3, 14, 20 and 27, which spread over the output, LO, load and band axes, simulates each at the five corners and at the three fins of its band (90 runs), and writes the largest error of pout, gain and supply current at each corner to `src/tuttle/data/prediction_errors.toml`. Points 2 and 20 stand for points 7 and 22, which the sizer refuses (Accuracy study, section Results). The designs of that run are sized without the margins, as in the accuracy study, and predicted without the wiring of the load nets. The table below is that file as written by `tuttle check --errors -j 7` at commit 5782100 (164 s on 7 workers), whose sizer and design equal those of commit 80eebb9. The error is the simulated figure less the predicted one. The gain error equals the pout error because both runs subtract the same drive.

| Corner | pout and gain error (dB) | Design and fin | Supply-current error (%) | Design and fin |
|---|---|---|---|---|
| tt | -0.510 | default, 4 GHz | -0.016 | point 3, 3.974 GHz |
| slow_hot | -0.668 | point 27, 5.879 GHz | +0.109 | point 2, 6.037 GHz |
| slow_cold | -0.374 | point 27, 5.879 GHz | +0.107 | point 2, 6.037 GHz |
| fast_hot | -1.019 | point 27, 3.879 GHz | +0.066 | point 20, 5.943 GHz |
| fast_cold | -1.136 | default, 4 GHz | +0.075 | point 2, 6.037 GHz |

For a specification sized against the limits file, `tuttle.size.hold_rows` takes the magnitude of each error as the margin at its corner. The weakest pout of a corner must stay above the pout row by the pout margin there, and the strongest gain under the gain row by the gain margin, whatever the aim window of the specification. A specification that misses either is refused with the corner, the figure and the margin. The supply current at a corner must stay under the ion row less its margin there. With the default tail current only the output followers can give up current, so a current over its margin lowers the output aim, and with it the swing for which equation (3.1) sizes the output followers. The least lowering that holds the current is found by bisection to 0.05 dB. The aim goes no lower than the pout floor of the weakest corner (the pout row plus its margin) or the low edge of the aim window, whichever is higher, and a specification that reaches that edge first is refused with the ion row and that edge named, together with the pout floor. The accuracy study sizes without these margins, because its targets run past the rows on purpose, and its report says so.

The default design holds every margin without a lowered aim. Its least slack is 1.22 dB on the pout row at fast_hot and 4 GHz (-19.76 dBm predicted against a floor of -20.98 dBm), 0.85 dB on the gain row at fast_cold and 6 GHz (-16.99 dB against a ceiling of -16.14 dB), and 3.92 mA on the ion row at fast_cold (21.07 mA against 24.98 mA), from the design tables at commit 80eebb9 and the error table above.

The DUT loads that the default specification accepts were found by `tuttle size --loads 30 100 2` and `tuttle size --loads 100 320 10` at commit d72ec10. Every load from 52 to 270 Ω of those tried is accepted. From 46 to 50 Ω the weakest pout, at fast_hot, lies up to 0.02 dB under its floor of -20.98 dBm. From 34 to 44 Ω the series resistor of the output match (8.7 to 12.4 Ω) is shorter than 0.5 µm at 16 µm of width, and at 30 and 32 Ω the output followers need more than Nx = 8. From 280 to 300 Ω the tail XCORE.XQ7 passes the VBC bound at 3.135 V and 0 °C with 0.15 V across the tail resistors (0.301 to 0.315 V), and from 310 Ω no VIF keeps the pair and the tails within it.

The refusal with the ion row and the window edge is held by the default specification with a 60 Ω DUT and output followers sized with K = 8 (`tests/cases/size/load_60_ohm_k_8.toml`). It is refused with 25.20 mA at fast_cold against 24.98 mA, with the output lowered by 1.01 dB to the low edge of the aim window, -21 dBm (`tuttle size` at commit 80eebb9). The specification with a window that reaches the pout row (`tests/cases/size/window_at_row.toml`, a -21 dBm target with 1 dB below it and a 3.5 mA tail) is accepted, with its weakest pout at -20.93 dBm at fast_hot and 4 GHz against the floor of -20.98 dBm there (the tables that `tuttle size` writes for it at commit 80eebb9).

## Schematic check

`tuttle check` runs 15 transient simulations of the schematic (five corners, 4, 5 and 6 GHz), one ngspice process with one thread each, with the ATE at the stated drive and the DUT of the architecture. Each run settles for 150 periods of fin and then takes two coherent windows of 16 periods at 64 points a period. The 2·fin power of the two windows must agree within 0.05 dB, and the fin tone may move between them by no more than 50 dB below the 2·fin tone (`tuttle.measure.settled_tones`). The largest VCE comes from the VCE checker over every collector and emitter net of the run. The LO is the fin tone at the quad bases in dBm on 100 Ω. The predictions are those of the schematic, without the wiring of the load nets (section Predictions).

The figures below were printed by `tuttle check -j 3` at commit 80eebb9 (15 runs, 57 s on 3 workers).

| corner | fin GHz | pout dBm pred | sim | LO dBm pred | sim | conversion dB pred | sim | mixer mVpp pred | sim | idd mA pred | sim | VCE max V pred | sim | hd1 dBc | run s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | -17.92 | -18.43 | -3.09 | -3.09 | -8.97 | -9.25 | 230.8 | 220.3 | 17.286 | 17.283 | 1.126 | 1.109 | 100.7 | 10.4 |
| tt | 5 | -17.05 | -17.30 | -3.17 | -3.19 | -7.99 | -7.96 | 256.2 | 253.1 | 17.286 | 17.284 | 1.126 | 1.106 | 100.1 | 10.7 |
| tt | 6 | -16.82 | -17.02 | -3.24 | -3.29 | -7.64 | -7.49 | 264.6 | 264.4 | 17.286 | 17.284 | 1.126 | 1.104 | 99.2 | 10.7 |
| slow_hot | 4 | -18.77 | -19.09 | -2.80 | -2.87 | -9.40 | -9.43 | 226.2 | 221.6 | 14.069 | 14.082 | 1.087 | 1.079 | 101.6 | 11.5 |
| slow_hot | 5 | -18.47 | -18.80 | -2.89 | -2.99 | -8.94 | -8.90 | 236.3 | 232.6 | 14.069 | 14.082 | 1.087 | 1.077 | 100.3 | 11.6 |
| slow_hot | 6 | -18.68 | -19.15 | -2.98 | -3.13 | -8.99 | -9.00 | 233.1 | 227.3 | 14.069 | 14.083 | 1.087 | 1.075 | 99.1 | 11.3 |
| slow_cold | 4 | -17.91 | -18.13 | -2.77 | -2.79 | -8.79 | -8.75 | 244.3 | 241.8 | 14.341 | 14.353 | 1.161 | 1.124 | 99.2 | 10.4 |
| slow_cold | 5 | -17.57 | -17.75 | -2.85 | -2.90 | -8.32 | -8.16 | 255.8 | 256.1 | 14.341 | 14.354 | 1.161 | 1.134 | 98.9 | 11.1 |
| slow_cold | 6 | -17.76 | -18.02 | -2.93 | -3.02 | -8.36 | -8.20 | 252.7 | 252.0 | 14.341 | 14.354 | 1.161 | 1.144 | 98.0 | 10.4 |
| fast_hot | 4 | -19.01 | -19.98 | -3.45 | -3.47 | -10.11 | -10.89 | 193.9 | 175.0 | 20.573 | 20.585 | 1.325 | 1.324 | 109.3 | 12.2 |
| fast_hot | 5 | -17.62 | -18.16 | -3.53 | -3.56 | -8.63 | -8.92 | 227.8 | 217.2 | 20.573 | 20.585 | 1.325 | 1.321 | 102.9 | 11.7 |
| fast_hot | 6 | -16.95 | -17.29 | -3.60 | -3.65 | -7.86 | -7.89 | 247.1 | 242.2 | 20.573 | 20.585 | 1.325 | 1.319 | 101.6 | 11.6 |
| fast_cold | 4 | -18.11 | -19.25 | -3.43 | -3.40 | -9.42 | -10.37 | 211.2 | 187.2 | 21.065 | 21.079 | 1.185 | 1.182 | 102.6 | 12.0 |
| fast_cold | 5 | -16.68 | -17.24 | -3.50 | -3.49 | -7.90 | -8.24 | 249.4 | 236.9 | 21.065 | 21.079 | 1.185 | 1.179 | 99.5 | 11.2 |
| fast_cold | 6 | -15.97 | -16.27 | -3.57 | -3.57 | -7.10 | -7.12 | 271.3 | 266.9 | 21.065 | 21.079 | 1.185 | 1.177 | 99.1 | 10.8 |

The misses of the sizer's own aims are listed apart and do not change the exit status. This run has none. The check ends with its verdict against the rows of the limits file, which the same run printed as follows.

```
verdict against signoff/xband_source.limits.toml: 5 of 5 simulated rows met, 12 rows judged elsewhere or stretch
pout         >= -22 dBm    worst -19.98 dBm at fast_hot, 4 GHz               pass
gain         <= -15 dB     worst -16.17 dB at fast_cold, 6 GHz               pass
hd1          >= 20 dBc     worst 98.01 dBc at slow_cold, 6 GHz               pass
hd1_mc       >= 20 dBc     40 mismatch samples, judged by the tran bench     not simulated
ion          <= 25 mA      worst 21.08 mA at fast_cold, 6 GHz                pass
vce_on       <= 1.5 V      worst 1.324 V at fast_hot, 4 GHz                  pass
s11          <= -10 dB     judged by the sp bench                            not simulated
t_on         <= 200 ns     judged by the startup bench                       not simulated
vce_start    <= 1.5 V      judged by the startup bench                       not simulated
ioff         <= 1 uA       judged by the ioff bench                          not simulated
vce_off      <= 1.5 V      judged by the ioff bench                          not simulated
op1db        >= -14 dBm    judged by the p1db bench                          not simulated (stretch, gates nothing)
hd3          >= 30 dBc     worst 98.09 dBc at slow_cold, 6 GHz               pass (stretch, gates nothing)
area         <= 50000 um2  judged by the layout of xband_source              not simulated (stretch, gates nothing)
pout_mc      >= -22 dBm    40 mismatch samples, judged by the tran bench     not simulated (stretch, gates nothing)
s22          <= -10 dB     judged by the sp bench                            not simulated (stretch, gates nothing)
off_loading  <= -10 dB     judged by the sp_off bench                        not simulated (stretch, gates nothing)
```

The prediction is optimistic by 0.18 to 1.14 dB in pout. The error is largest at the fast corners at 4 GHz (-0.97 dB at fast_hot and -1.14 dB at fast_cold), where the IF is furthest from quadrature (113° against the LO in the level table) and the high-pass costs most (-8.1 dB at 2·fin), and the mixer swing carries most of it (-0.89 and -1.05 dB). The error has not been split further. The margin of the pout row covers it at every corner (section Margins on the specification rows). The supply current is predicted within 0.1 % (section Branch currents) and the LO within 0.15 dB.

## Second simulations

The figures that signoff does not simulate were compared once with a second simulation. The start-up run below is of the design of commit d3ac4ff, before the core was resized. The sizer predicts a 32.9 ns ramp and 65.9 ns with five bias time constants for the design of commit 80eebb9 (design tables), and the start-up run has not been repeated on it (`tuttle:sizer:ramp`). The same run of commit 565fa36 gave a 44.2 ns ramp against 33.9 ns predicted, bias lines within 1 % 71.5 to 93.0 ns after EN against 67.8 ns, and 1.325 V of VCE.

| Figure | Sizer | Simulation | Run |
|---|---|---|---|
| VCC_SW ramp, 10 to 90 % | 35.8 ns | 46.7 ns | xband_source schematic at tt, EN rising at 5 ns with the ATE at 5 GHz, 150 ns at a 5 ps step |
| ramp plus five bias time constants | 71.7 ns | VBN, VTAIL, VLO and VIF within 1 % of their final values 75.5 to 97.0 ns after EN | the same run |
| largest VCE through the enable edge | at most 1.5 V by the ramp rule | 1.321 V on XPPF.XQF0 at 64 ns | the same run, VCE checker |
| worst input Sdd11 | -13.6 dB at fast_hot, 6 GHz | -13.60 dB | ac run of the rendered schematic of commit 80eebb9 at fast_hot and 6 GHz, in `test_input_match_against_an_ac_run_of_the_schematic` |
| LO at the quad bases and supply current | the level chain and the branch currents | within 0.15 dB and 0.1 % at 15 points | `tuttle check -j 3` at commit 80eebb9 (sections LO drive and Branch currents) |
| pout with the tail mirror W halved | -18.94 dBm at tt, 5 GHz and -22.13 dBm at slow_hot, 6 GHz | -19.41 dBm and -23.37 dBm | the check runs at those two points with `tail_mirror.w` halved in a copy of the design (commit 7c72fe3, whose core and mirrors equal those of 565fa36). The resized design of commit d3ac4ff predicts -22.35 dBm at slow_hot, 6 GHz, and this run was not repeated on it |

The ramp is 1.3 times slower than predicted. The prediction takes the gate current at a plateau halfway between the header VSG at a tenth of its current and at its full current, and the gate-source charge over that VSG span, while the gate in the run keeps falling through the whole ramp (2.95 V at 10 ns, 2.22 V at 60 ns). The bias lines settle later than the prediction, but within the 150 ns bound. The run also shows VCC_SW coupled down to -0.18 V at 10 ns, when the supply pull-down has released and the falling gate pulls VCC_SW through the Miller capacitor. Before the Miller capacitor was added (commit fb9d259), the same run gave a 2.9 ns ramp and 2.49 V of VCE on a buffer follower (R2), which is why the ramp is now set by the follower VCE.

## Run times

Sizing plus rendering the default specification takes 4.1 s (`time (tuttle size -q && tuttle render)` at commit 80eebb9, held to one core). The study points size in 1.1 to 4.7 s each (the accuracy study at commit 80eebb9), and the refused 60 Ω specification with K = 8, which runs the bisection of the output aim, takes 4.6 s. One schematic check run takes 10.4 to 12.2 s of one thread (run column of `tuttle check -j 3` at commit 80eebb9), and the 15 runs take 57 s on 3 workers. `tuttle check --errors` takes 164 s on 7 workers for its 90 runs (commit 5782100). `tuttle check` is not part of `make test`, and `make run` runs it.
