Design review
=============

This table tracks the findings against the plan of the X-band test source. Each row gives the failing case, its severity, the fix adopted in the plan and the test or run that covers it. A row whose part is not built yet says so and names the part that will cover it. Rows R1 to R13 are the findings of the design review of the architecture, rows R14 to R24 the findings of the first landing of doubler_core, and rows R25 to R35 the findings of the review of the sizer. Row S1 comes from a second reading of the plan and specification, in which nothing was simulated. Rows P1 to P3 come from the project runs.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Quad bases driven through followers from the ring sit two VBE below it. The quad then sees about 1.65 V of VCE at tt and 1.72 V at slow_cold, and the transconductor with its tail gets 1.3 V instead of 2.2 V and saturates.
     - The buffers are AC-coupled into the quad and transconductor bases through cmim, and each set of bases is biased from its own level on VCC_SW. The sizer tabulates VCE and VBC of every npn13G2 at both supplies, both temperatures and both model extremes.
     - Covered on the schematic. The sizer AC-couples both sets of bases and biases them from the VBE-tracking level generator on VCC_SW. Its headroom table gives VCE and VBC of every npn13G2 at 3.135 and 3.465 V, 0 and 85 °C, bcs and wcs (largest 1.424 V and 0.251 V in the tables of commit eb034ec), and the tests test_headroom_lists_every_npn_of_the_netlist and test_headroom_table_holds_every_device_within_its_limits hold it. tuttle check reads at most 1.412 V over the five corners on the schematic (Sizer and schematic check, section Schematic check, commit 891fa01). vce_on after extraction waits for the tran bench (release 2).
   * - R2
     - high
     - A bias-first enable turns the tails on before the AC-coupled base levels have charged (4 ns or more), so the quad holds about 3.2 V of VCE for several ns. Feeding the levels from VDD instead forward-biases a base-collector junction and draws about 0.5 mA when off.
     - VCC_SW ramps with a controlled slope so that the bias levels follow. The sizer reports the ramp plus five bias time constants, which must stay under 150 ns.
     - Partly covered. The header gate drives a Miller capacitor to VCC_SW, and the sizer sets the slope so that the buffer followers stay under 1.5 V while the ring bias lags (test_ramp_resistor_and_miller_capacitor_give_the_ramp, test_startup_stays_under_its_bound). A schematic start-up run at tt read 1.325 V of VCE through the enable edge at commit 565fa36 and 1.321 V on the design of commit d3ac4ff, against 2.49 V before the capacitor was added, and a ramp 1.3 times slower than predicted (Sizer and schematic check, section Second simulations, listed as tuttle:sizer:ramp). The startup bench at every corner waits for release 2.
   * - R3
     - high
     - A startup envelope window of one 2·fin period aliases the residual fundamental. At hd1 = 30 dBc the envelope ripples by 0.2 to 0.5 dB, the 0.1 dB flatness test fails and the run gives no figure.
     - Envelope windows are one fin period long, which rejects DC and every harmonic of fin.
     - Covered. The envelope of tuttle.measure uses windows of one fin period, and test_envelope_rejects_a_residual_fundamental_of_20_dbc reads a 20 dBc fundamental as flat within 0.01 dB, while the same signal in 2·fin windows ripples by 0.74 dB.
   * - R4
     - high
     - The estimated sign-off work (startup transients at every corner and in the t_on fault, 40 mismatch runs, fault reruns and re-extraction) comes to 170 to 300 core-minutes against a CI limit of 60 minutes.
     - .ci/run must finish within 60 minutes on 2 cores, installs included. Each bench is bounded by stop time and step count, its run time is recorded, and the sum over runs must stay under 100 core-minutes.
     - Partly covered. The core testbench is bounded by its stop time, its step count and a 2 minute time-out, and its run times and the CI wall time on two cores are recorded in the run-time section of the core testbench report. The full benches of release 2 are not built.
   * - R5
     - high
     - A fault that signoff judges but does not catch, listed under a project key, is ignored by signoff, so the run ends SIGNOFF FAIL.
     - Items that signoff judges are listed under their signoff keys (``xband_source:faults:NAME``). Project keys are kept for items that signoff does not know yet.
     - Partly covered. The pending list uses signoff keys for every spec row. Three ``[[fault]]`` entries are planted (guard_ring_removed, spacing_cut and rd_shorted_lvs) and each is caught in every sign-off run. The faults that need the tran and startup benches are listed under project keys until they are planted.
   * - R6
     - high
     - The output match and the transconductance used 1/gm with the thesis value n = 1.4. An npn13G2 at Nx = 2 adds re of about 14 Ω, so the matching loss is 7.2 dB instead of 6 dB (7.6 dB at slow_hot) and Gm is about 1.6 dB lower.
     - The equations include re, and the sizer reads re, nf, is and ikf from the model card of the kit. R_out = 50 Ω − (1/gm + re).
     - Covered. tuttle.kit reads re, nf, is and ikf from the model card at the device Nx and corner, and test_series_match_counts_re and test_transconductor_adds_re_and_the_base_resistance check the forms with re against hand calculations. The output stage of the level chain is checked by hand in test_output_stage_at_tt_and_5_ghz_by_hand. The accuracy study holds the conversion gain within 0.11 dB and the DUT swing within 0.33 dB of the schematic on all 30 points (Accuracy study, section Results), and ``make study`` fails when fewer than 24 points hold both within 1.5 dB.
   * - R7
     - medium
     - The level chain from 0 dBm through the loaded termination, the phase error of the ring at the band edges and the follower losses can leave pout near -23 dBm at fast/4 GHz and slow_hot/6 GHz.
     - The sizer computes every level from pin_dbm at every corner and aims for at least -21 dBm at the weakest corner and at most -16 dBm at the strongest.
     - Covered on the schematic. The sizer computes every level from pin_dbm at every corner and fin and centres RL in the aim window (test_levels_sit_in_the_aim_window). tuttle check reads -17.11 to -21.50 dBm on the schematic, one point under the -21 dBm aim and all above the -22 dBm row (listed as tuttle:check:pout_aim). pout and gain after extraction wait for the tran bench (release 2).
   * - R8
     - medium
     - With t_on timed against its own final level, a minimum-width enable switch lowers the final level but barely slows the start, so the fault passes. A dead output either passes or voids the run.
     - When the final level is below the pout bound, the output never became valid, and t_on is reported as the stop time. The faulted t_on is computed by hand before the fault is claimed.
     - Not covered yet. The enable-switch fault run (release 2) will cover it.
   * - R9
     - medium
     - Halving the tail mirror W costs only about 1.2 dB with RD/2 = 100 Ω, so pout at tt stays above -22 dBm.
     - The sizer predicts the faulted pout at every corner and names the corner that catches it. If no corner does, the fault is listed as not caught with the analysis.
     - Partly covered. The sizer predicts the faulted pout at every corner, and in the design tables at commit 80eebb9 a halved tail mirror takes pout under -22 dBm at every corner (Sizer and schematic check, section Headroom and refusals). The fault itself is not planted until the tran bench exists (tuttle:fault:tail_w_halved).
   * - R10
     - low
     - op1db taken against the gain at -20 dBm reads about 5 dB into compression, because the gain of the doubler rises with input while its LO grows.
     - Compression is measured against the peak conversion gain over a fixed sweep from -10 to +10 dBm, and one point is checked by hand.
     - Not covered yet. The p1db bench and its hand check (release 2) will cover it.
   * - R11
     - low
     - The thesis layouts alone occupy 56,900 µm², above the 50,000 µm² stretch row, before the header and coupling capacitors are added.
     - Each cell has an area budget that is recorded as an unbounded goal and does not gate.
     - Partly covered. Each sign-off run records doubler_core.area_um2 as a goal. The other cells are not built.
   * - R12
     - high
     - With the ring biased 0.5 V below VDD, the buffer followers reach 1.59 to 1.66 V of VCE at the signal peak.
     - The ring sits within about 0.3 V of VDD, or the follower collectors get series resistors. The headroom table includes the signal peak.
     - Covered on the schematic. The ring is biased from VCC_SW through the ring bias resistors, so the buffer followers read at most 1.091 V of VCE in the headroom table and 1.411 V is the largest VCE of any device in tuttle check. vce_on after extraction waits for release 2.
   * - R13
     - medium
     - A coherent window taken after 4 fin periods, while the AC-coupled bases are still settling, read hd1 as 33 dBc where the settled value was 63 dBc.
     - The tran bench settles for a fixed number of periods chosen from the bias time constants and compares two consecutive windows. If their 2·fin power differs by more than 0.05 dB, the run fails.
     - Partly covered. The measure test test_a_growing_output_that_has_not_settled_fails fails the window comparison, and the core testbench and every run of tuttle check compare two consecutive windows. The comparison reads only the 2·fin bin, so a fin residue that is still settling gets through, which is the same failure mode for hd1 (listed as ``tuttle:measure:fin_settling``, R20). The tran bench of release 2 is not built.
   * - R14
     - high
     - With ideal quadrature drive, the extracted core alone reads hd1 from 20.6 to 45.3 dBc over 40 mismatch samples at tt. The kit draws one area factor for each npn13G2 instance whatever its size, and the extracted netlist merges the parallel units of a device.
     - The sizer budgets the fin residue of every device from the mismatch figures of the kit and predicts the worst of 40 samples. The design holds that sample at 26 dBc or more at the core by topology (a fin high-pass inside the core, drive levels, device size, split tails).
     - Covered. ``tuttle mismatch`` budgets the fin residue of every doubler_core device from the mismatch figures of the kit and gives the median of the worst of 40 samples, 30.0 dBc at commit 80eebb9 (Fundamental rejection under mismatch, section Budget). It is compared with one run for each device at +1 sigma (28.6 dBc) and with 40 drawn samples of the schematic (27.7 dBc), and the tests of tests/test_mismatch.py compare the budget with a hand calculation of a tail resistor and with runs of XRT1 and XQ3 at +1 sigma. The core is resized by topology (a DC block in the degeneration, a fin high-pass into the output followers, 2.5 mA tails of Nx 4), and the project row ``out_hd1_mc`` holds every one of 40 samples of the extracted core at 26 dBc or more: it reads 30.51 to 53.60 dBc at commit 80eebb9 (``signoff sim signoff/xband_source.toml core_tran``). The row hd1_mc of xband_source waits for the tran bench (``xband_source:spec:hd1_mc``).
   * - R15
     - high
     - The transconductor base level follows VDD while VTAIL is referred to VSS, so the tails take the supply span and two VBE drifts. Tail VBC reaches 0.44 V at slow_cold.
     - The transconductor base level is derived from the tail reference so that it tracks VBE. The headroom table holds VBC at or below 0.3 V on every npn13G2 at both supplies and both temperatures.
     - Not covered yet. The headroom-table test of the sizer (release 1) and vce_on at every corner (release 2) will cover it.
   * - R16
     - medium
     - The OUTP and OUTN riser Via2 arrays carried 2 mA on 4 cuts (125 % of the kit rating), and several wires sat at 100 % while the fast corners draw 4.01 mA. The widths were constants that did not follow the design values.
     - Every width and cut count is computed from the branch currents of the design file at the strongest corner, with at least 1.5 times margin on the DC current densities of the technology LEF of the kit.
     - Covered. The generator derives every rated width from ``tail_current_max_ma`` (3 mA with the 2.5 mA tails), refuses a layout with less margin, and writes the table of every path, which the layout report gives with one path worked by hand. The tail resistors were widened to 4 um so that their ends carry 2.4 mA at that margin.
   * - R17
     - medium
     - The ring check counted a corner contact for both adjacent sides and did not require a closed Metal1 loop. The centroid check took the dummy reach from the largest step, limited only the averaged centroid and let through a unit turned 180°, a unit with a smaller emitter in the same outline and a dummy of another cell.
     - Each side is judged between the inner corners with its contacts spread along it, and the Metal1 loop must close. Each unit sits on the array pitch, is the same cell as its group, the orientations balance within each device, dummies are copies of the units, and each switching pair and the transconductor pair are centred on their own.
     - Covered by a case for each of these mutations in the layout-check tests. The five code mutants named in the finding were each applied to a scratch copy of the check and killed by the tests. A probe of 20 random mutations of the generated GDS (seed 1729, a scratch script that is not kept) let 2 through, a dummy moved by one grid step and one ring contact removed, and neither breaks a stated rule. The probe is to be repeated at the next review with a new seed.
   * - R18
     - medium
     - The extracted capacitances of the differential nets were unbalanced (LOP/LON 15 %, IFP/IFN 35 %, EX1/EX2 24 %, E1/E2 18 %), and the extracted hd1 of 59 dBc at tt rested on two asymmetries that partly cancel.
     - The layout mirrors the IF side and the output about its centre line, gives LOP and LON mirror-equal buses, shields every differential bus pair with VSS tracks, runs every stub across both buses of its pair, keeps the emitter buses over plain field and runs the pair buses past their outer taps.
     - Covered. With the DC block split about a middle node, every differential pair of the extracted core is within 2 % (E1/E2 +1.86 %, the others 0.74 % or less), and the core testbench on the extracted netlist reads hd1 of 77.9 to 79.4 dBc over the five corners, above the aim of 75 dBc (Layout report, section Capacitance balance, and Core testbench, commit 80eebb9).
   * - R19
     - medium
     - RL = 70 Ω gives 1.3 to 1.7 times the 180 mVpp intent, and a sketched output stage reaches -15.1 dBm at fast_cold and 4 GHz against the gain row.
     - The sizer centres the output between the pout and gain rows at every corner, and the load follows from that.
     - Not covered yet. The level-table test of the sizer (release 1) and pout and gain at every corner (release 2) will cover it.
   * - R20
     - low
     - The fin residue after a crest start recovers with a time constant near 11.5 ns, not the 5 ns of the npn13G2 self-heating quoted earlier, and after 40 ns of settling it still reads 63.9 dBc instead of about 100 dBc.
     - Every testbench starts its drive from the balanced operating point, and the window comparison also covers the fin bin.
     - Covered. The core testbench starts its drive from the balanced operating point, and the window comparison fails a run whose fin tone moves between the two windows by more than 50 dBc below the 2·fin tone (test_a_decaying_fin_tone_fails_the_window_check and test_the_fin_tone_may_move_up_to_its_limit, which take the limit from either side).
   * - R21
     - high
     - A high-pass after the output followers costs 2·fin level or about 30 mA of follower current, and the output coupling capacitors as the high-pass put S22 near -5.6 dB.
     - Any high-pass sits inside doubler_core between the load and the output follower bases, and its loss is recovered in RL.
     - Covered. The fin high-pass sits in doubler_core between the load and the output follower bases, RL takes its loss, and the level table gives the load swing, the loss of the high-pass and the fin rejection at every corner and fin (test_level_table_carries_the_high_pass_at_every_corner_and_fin, and test_fin_rejection_of_the_load_and_high_pass_by_hand at tt and 5 GHz). The mismatch study compares the cores with and without it (Fundamental rejection under mismatch, section Study, STUDYRUN).
   * - R22
     - high
     - With only the transconductor base level derived from the tail reference, the transconductor collectors take the supply span and the quad VBE drift, and their VCE reaches about 1.59 V at the peak at fast_hot.
     - The quad and transconductor base levels come from one VBE-tracking level generator on VCC_SW.
     - Not covered yet. The headroom-table test of the sizer (release 1) and vce_on at every corner (release 2) will cover it.
   * - R23
     - medium
     - The core bench drives doubler_core ideally, so its drive may be stronger than that of the chain, and the ratio of 2·fin to the fin residue falls one dB for each dB of drive lost.
     - The core bench is driven at the amplitude that the sizer computes at the bases for tt and 5 GHz.
     - Covered. ``tuttle render`` writes the core testbench from the design file, which carries the amplitudes, phase and DC levels that the sizer gives at the quad and transconductor bases at tt and 5 GHz, and loads the outputs with the output followers (test_core_bench_drives_the_bases_at_the_level_chain_of_tt_and_5_ghz, test_committed_core_bench_is_rendered_from_design). The high-pass sits inside the core.
   * - R24
     - medium
     - Unit averaging depends on the extraction engine, because Magic merges parallel units, and end dummies of the transconductor pair that appear only in the layout would fail LVS.
     - The mismatch budget assumes one draw for each device, and the extraction report names the engine. The pair dummies are in the doubler_core schematic.
     - Covered. The budget takes one draw for each instance, and the extracted netlist of signoff keeps that count (Magic merges the units of a device). The split DC block and the pair dummies XPD1 and XPD2 are in the doubler_core schematic and the layout, and LVS matches them in every sign-off run. Naming the extraction engine in an extraction report waits for ``tuttle:pex:kpex``.
   * - S1
     - high
     - When EN falls from the enabled state, the bias lines go to VSS and the follower sinks turn off before VCC_SW falls. Each output follower emitter then keeps about 2.3 V on its coupling capacitor with no discharge path, so VCE and VBE reach about -2.3 V after every burst. If VCC_SW falls later than the AC-coupled bases, the buffer follower emitters are dragged down and forward VCE can pass 1.5 V. No bench covers it, because startup only raises EN and ioff is a DC operating point.
     - On EN low, the bias and enable cell must discharge VCC_SW while the follower sinks still conduct, and pull the bias lines down after that. The startup bench must run through EN falling and a quick re-enable, and the VCE checker must report the VCE magnitude and the reverse VBE.
     - Not covered yet. The bias_enable cell and the startup bench are not built, and the case is listed in the pending list as ``tuttle:review:en_fall``.

Findings of the review of the sizer
-----------------------------------

The tests named below were run on the code of the commits given, and each case handed over by the review was first seen failing on the code before its fix (commit 0f076f2 for R28, R30, R31 and R33, commit 9fbb75d for R29 and R32).

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R25
     - high
     - On EN falling, VTAIL is cut before VCC_SW falls, and the untailed pair charges E1 and E2 behind the DC block. XQ7 and XQ8 then hold more than 1.5 V of VCE through the disabled period and into the next enable.
     - The tails and the sinks keep conducting until VCC_SW has fallen below about 0.3 V, with the order taken from VCC_SW rather than from a delay.
     - Not covered yet. The enable order of bias_enable and the startup bench through EN falling are not built (``tuttle:review:en_fall``, ``tuttle:cell:bias_enable``).
   * - R26
     - high
     - The output follower sinks are cut before VCC_SW falls, and the output coupling capacitors then hold the follower emitters at 2.82 V with no discharge path, so XQO1 and XQO2 sit at VBE = VCE = -2.82 V while disabled.
     - As R25, and every coupling capacitor has a discharge path while disabled.
     - Not covered yet, as R25. The VCE checker reports the largest signed VCE, so it does not catch this case yet.
   * - R27
     - medium
     - On EN rising, VCC_SW is pulled to -0.17 to -0.24 V through the Miller capacitor, and the ring nodes to -0.37 V at slow_cold.
     - No node goes more than 0.1 V below VSS on either edge.
     - Not covered yet. The schematic start-up run of the sizer report shows -0.18 V on VCC_SW (``tuttle:cell:bias_enable``).
   * - R28
     - high
     - The sizer predicts the supply current 4 to 5 % low and holds only the 25 mA bound. A specification with a 75 Ω DUT is accepted at 24.69 mA and simulates 26.04 mA at fast_cold.
     - The current prediction includes the output conductance of the mirrors and holds 2 %, and the sizer holds the ion row by its measured error at each corner.
     - Covered. The HV MOS copies are taken at their own drain voltage from the characterisation table and the tails by the VBE law of the card with self-heating, and tuttle check at commit 891fa01 reads the supply current within 0.08 % of the prediction at the five corners (Sizer and schematic check, section Branch currents). test_a_current_over_the_ion_row_is_refused_with_both_bounds holds the refusal of ``tests/cases/size/load_60_ohm_k_8.toml`` (a 60 Ω DUT with the output followers sized at K = 8) with the ion row, the window edge and the pout floor named. The default specification with a 75 Ω DUT is accepted from commit b2e5ae4 on, whose tails take 2.5 mA, and tests/test_mirrors.py checks the table read-outs by hand.
   * - R29
     - medium
     - ``lo.level_dbm`` is accepted and does nothing. +2 and -6 dBm give design files identical to the default.
     - The sizer states the ATE level that the LO target needs and refuses a target beyond ``pin_dbm``. A key that acts on nothing is refused.
     - Covered. test_lo_level_sets_the_ate_drive, test_lo_target_beyond_the_ate_is_refused_with_both_figures and test_lo_target_just_inside_the_ate_is_sized hold the drive, and test_every_key_of_the_specification_acts changes each key of the specification and requires a different design file or a refusal. The accuracy study of commit 01086aa reads the simulated LO at -2.51 to 1.42 dBm over targets of -2.96 to 0.95 dBm.
   * - R30
     - high
     - tuttle check exits 0 when the simulated supply current is over the 25 mA row, because it lists the misses of its aims and of the limits rows together and fails on neither.
     - The check ends with one verdict line a row of the limits file and exits non-zero on a row that it simulates and misses.
     - Covered. test_check_exits_on_a_simulated_row_that_is_missed runs the ion row at 24.99 and 25.01 mA, and the verdict tests of tests/test_check.py take the worst corner in either order, fail a value that is not a number, leave a row without its run or fin unjudged, and name the bench of each row that the check does not simulate. A limits file without a row that the check needs is an error naming it.
   * - R31
     - high
     - A specification near the default with a -21 dBm target and a 3.5 mA tail is accepted with its weakest corner predicted at -21.52 dBm, inside an aim window that reaches the row, and simulates -22.22 dBm.
     - The sizer holds the weakest corner above the pout row and the strongest under the gain row by its measured prediction error at that corner, whatever the window.
     - Covered. ``tests/cases/size/window_at_row.toml`` is refused on the pout row at -21.44 dBm against a floor of -21.20 dBm (test_a_window_that_reaches_the_row_is_held_by_the_measured_error). From commit b2e5ae4 on it is sized with its weakest pout at -21.07 dBm at fast_hot, above the floor of -21.59 dBm there. The margin tests take unequal errors at two corners in both orders for the pout and the gain rows.
   * - R32
     - high
     - Through the input network alone the LO cannot exceed about 0 dBm at an S11 of -12 dB, so the study points that ask for more would be refused.
     - The LO target is realised by the ATE level that the sizer states, and the study drives each point at that level.
     - Covered. The study allows its ATE up to 10 dBm and meets the bar on 29 of 30 points at commit 08e3f13, where the sizer refuses point 7 of the resized core on the VBC bound (Accuracy study, section Results). A larger drive closes the VIF window, so the tail drop steps down to 0.15 V (test_a_larger_drive_takes_a_smaller_tail_drop). The predicted Sdd11 of the unchanged network is compared with an ac run of the schematic (test_input_match_against_an_ac_run_of_the_schematic, -13.60 dB at fast_hot and 6 GHz).
   * - R33
     - high
     - With the default tail current only the output followers can give up current, so a 24 mA aim and the pout floor hold together only for DUT loads of about 98 Ω and more.
     - The current margin is the measured prediction error. A specification that cannot hold both margins is refused with both bounds, and the accepted load range is stated.
     - Covered. A current over its margin lowers the output aim and the output followers by bisection (test_a_current_over_its_margin_lowers_the_output_until_it_holds), and a current that the output cannot give up is refused with both bounds (test_a_current_that_the_output_cannot_give_up_is_refused_with_both_bounds). The default specification accepts DUT loads from 52 to 270 Ω of those tried (``tuttle size --loads 30 100 2`` and ``tuttle size --loads 100 320 10`` at commit d72ec10, Sizer and schematic check, section Margins on the specification rows).
   * - R34
     - high
     - Row margins applied whatever the window leave little of the study's output axis usable, so many points would be refused or sized alike.
     - Row margins apply to a specification sized against the limits file, and the study sizes each point against its own target and window.
     - Covered. The study sizes without the margins and its report says so, and test_point_spec_sets_output_lo_load_and_band holds the study point specification.
   * - R35
     - medium
     - The accuracy study runs at tt only, where the worst swing error is 0.33 dB, while slow_hot at 6 GHz runs 0.72 dB high.
     - The prediction error at each corner is measured by tuttle check on a fixed set of study points at five corners and three frequencies, kept as a generated table.
     - Covered. ``tuttle check --errors`` writes ``src/tuttle/data/prediction_errors.toml`` (90 runs at commit 1db3195, largest pout error -0.80 dB at slow_hot). The table is not regenerated in CI. test_corner_errors_keep_the_largest_magnitude_in_either_order, test_a_failed_run_leaves_no_error_table and test_missing_or_garbled_errors_are_an_error cover its generator and its reader.

Findings from the project runs
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - medium
     - In the first core testbench the quadrature drive started at full amplitude, with the LO at its peak, so one side of the quad carried the whole current in the initial operating point. The npn13G2 self-heating then drifted differentially through the measured windows (the fin residue recovers with a time constant near 11.5 ns, R20), and the schematic read hd1 as 34 dBc in the first window and 36.6 dBc in the second. With selft = 0, or with a balanced start, the same schematic reads about 100 dBc. The two windows still agreed within 0.002 dB in 2·fin power, so the window comparison of R13 does not catch it.
     - The core testbench swells the drive over four fin periods from the balanced operating point. The tran bench must start the ATE in the same way or settle for several thermal time constants.
     - The core testbench (benches/core_tran.sp). The tran bench of release 2 is not built.
   * - P2
     - medium
     - The level chain counted only cjc and cbco as the base-collector capacitance of npn13G2 and loaded the mixer load with the output follower's cjc and cbco alone. The VBIC card also holds the extrinsic base-collector junction cjep (3.56 fF·Nx/4, larger than cjc) and the collector-substrate junction cjcp. The first accuracy study (commit 49d9403) read the conversion gain 0.25 to 0.52 dB and the DUT swing 0.52 to 0.88 dB lower than predicted, with the error growing with RL. An AC run of the Nx = 8 output follower gave a base admittance of -0.30 + j1.33 mS against j0.50 mS in the chain.
     - tuttle.kit reads cjep and cjcp, the chain counts cjc + cjep + cbco at every npn13G2, the quad collectors add cjcp, and the output follower loads the mixer with its base impedance of equation (3.2) (commit d3ac4ff).
     - Covered. test_hbt_reads_the_extrinsic_and_substrate_junctions checks the card values by hand, test_follower_input_against_ngspice checks the follower admittance against the AC run, and the accuracy study reads the conversion gain within 0.11 dB and the DUT swing within 0.33 dB on all 30 points.
   * - P3
     - medium
     - The sizer does not realise lo.level_dbm. The quad drive is set by the ATE level and the loss of the termination, ring, buffer followers and coupling, and lo.level_dbm only starts the search for RL, which the centring then moves. The default specification asks for -1 dBm, and the level chain predicts -2.7 to -3.5 dBm over the corners. Over the 30 points of the accuracy study, whose LO level spans -3 to +1 dBm, the simulated IF drive stays between -2.95 and -2.75 dBm.
     - The sizer must either set the quad drive to lo.level_dbm, within what 0 dBm from the ATE can give through the input network, or refuse the level with its bound. Both change the polyphase sizing.
     - Covered by R29 and R32: the sizer states the ATE drive that the LO target needs (commit 3de28a1).
