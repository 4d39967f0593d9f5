Design review
=============

This table tracks the findings against the plan of the X-band test source. Each row gives the failing case, its severity, the fix adopted in the plan and the test or run that covers it. A row whose part is not built yet says so and names the part that will cover it. Rows R1 to R13 are the findings of the design review of the architecture. Row S1 comes from a second reading of the plan and specification, in which nothing was simulated.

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
     - Not covered yet. The headroom-table test of the sizer (release 1) and vce_on at every corner (release 2) will cover it. The core testbench biases the quad and transconductor bases from separate levels below VDD.
   * - R2
     - high
     - A bias-first enable turns the tails on before the AC-coupled base levels have charged (4 ns or more), so the quad holds about 3.2 V of VCE for several ns. Feeding the levels from VDD instead forward-biases a base-collector junction and draws about 0.5 mA when off.
     - VCC_SW ramps with a controlled slope so that the bias levels follow. The sizer reports the ramp plus five bias time constants, which must stay under 150 ns.
     - Not covered yet. The startup bench (vce_start and t_on at every corner, release 2) and the ramp report of the sizer (release 1) will cover it.
   * - R3
     - high
     - A startup envelope window of one 2·fin period aliases the residual fundamental. At hd1 = 30 dBc the envelope ripples by 0.2 to 0.5 dB, the 0.1 dB flatness test fails and the run gives no figure.
     - Envelope windows are one fin period long, which rejects DC and every harmonic of fin.
     - Not covered yet. A measure test with a synthetic envelope carrying a 20 dBc fundamental (release 1) will cover it.
   * - R4
     - high
     - The estimated sign-off work (startup transients at every corner and in the t_on fault, 40 mismatch runs, fault reruns and re-extraction) comes to 170 to 300 core-minutes against a CI limit of 60 minutes.
     - .ci/run must finish within 60 minutes on 2 cores, installs included. Each bench is bounded by stop time and step count, its run time is recorded, and the sum over runs must stay under 100 core-minutes.
     - Partly covered. The core testbench is bounded by its stop time, its step count and a 2 minute time-out, and its run times and the CI wall time on two cores are recorded in the run-time section of the core testbench report. The full benches of release 2 are not built.
   * - R5
     - high
     - A fault that signoff judges but does not catch, listed under a project key, is ignored by signoff, so the run ends SIGNOFF FAIL.
     - Items that signoff judges are listed under their signoff keys (``xband_source:faults:NAME``). Project keys are kept for items that signoff does not know yet.
     - Partly covered. The pending list uses signoff keys for every spec row. No ``[[fault]]`` entry exists yet, so the faults are listed under project keys until they are planted.
   * - R6
     - high
     - The output match and the transconductance used 1/gm with the thesis value n = 1.4. An npn13G2 at Nx = 2 adds re of about 14 Ω, so the matching loss is 7.2 dB instead of 6 dB (7.6 dB at slow_hot) and Gm is about 1.6 dB lower.
     - The equations include re, and the sizer reads re, nf, is and ikf from the model card of the kit. R_out = 50 Ω − (1/gm + re).
     - Not covered yet. An equations test against a hand calculation and the accuracy study (release 1) will cover it.
   * - R7
     - medium
     - The level chain from 0 dBm through the loaded termination, the phase error of the ring at the band edges and the follower losses can leave pout near -23 dBm at fast/4 GHz and slow_hot/6 GHz.
     - The sizer computes every level from pin_dbm at every corner and aims for at least -21 dBm at the weakest corner and at most -16 dBm at the strongest.
     - Not covered yet. The level-table test of the sizer (release 1) and pout and gain at every corner (release 2) will cover it.
   * - R8
     - medium
     - With t_on timed against its own final level, a minimum-width enable switch lowers the final level but barely slows the start, so the fault passes. A dead output either passes or voids the run.
     - When the final level is below the pout bound, the output never became valid, and t_on is reported as the stop time. The faulted t_on is computed by hand before the fault is claimed.
     - Not covered yet. The enable-switch fault run (release 2) will cover it.
   * - R9
     - medium
     - Halving the tail mirror W costs only about 1.2 dB with RD/2 = 100 Ω, so pout at tt stays above -22 dBm.
     - The sizer predicts the faulted pout at every corner and names the corner that catches it. If no corner does, the fault is listed as not caught with the analysis.
     - Not covered yet. The tail-mirror fault run (release 2) and the prediction of the sizer (release 1) will cover it.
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
     - Not covered yet. The headroom-table test of the sizer (release 1) and vce_on at every corner (release 2) will cover it.
   * - R13
     - medium
     - A coherent window taken after 4 fin periods, while the AC-coupled bases are still settling, read hd1 as 33 dBc where the settled value was 63 dBc.
     - The tran bench settles for a fixed number of periods chosen from the bias time constants and compares two consecutive windows. If their 2·fin power differs by more than 0.05 dB, the run fails.
     - Covered for the core testbench. The measure test with a decaying transient fails the window comparison, and the core testbench compares two consecutive windows on every run. The tran bench of release 2 is not built.
   * - S1
     - high
     - When EN falls from the enabled state, the bias lines go to VSS and the follower sinks turn off before VCC_SW falls. Each output follower emitter then keeps about 2.3 V on its coupling capacitor with no discharge path, so VCE and VBE reach about -2.3 V after every burst. If VCC_SW falls later than the AC-coupled bases, the buffer follower emitters are dragged down and forward VCE can pass 1.5 V. No bench covers it, because startup only raises EN and ioff is a DC operating point.
     - On EN low, the bias and enable cell must discharge VCC_SW while the follower sinks still conduct, and pull the bias lines down after that. The startup bench must run through EN falling and a quick re-enable, and the VCE checker must report the VCE magnitude and the reverse VBE.
     - Not covered yet. The bias_enable cell and the startup bench are not built, and the case is listed in the pending list as ``tuttle:review:en_fall``.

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
     - In the first core testbench the quadrature drive started at full amplitude, with the LO at its peak, so one side of the quad carried the whole current in the initial operating point. The npn13G2 self-heating (thermal time constant near 5 ns at Nx = 1) then drifted differentially through the measured windows, and the schematic read hd1 as 34 dBc in the first window and 36.6 dBc in the second. With selft = 0, or with a balanced start, the same schematic reads about 100 dBc. The two windows still agreed within 0.002 dB in 2·fin power, so the window comparison of R13 does not catch it.
     - The core testbench swells the drive over four fin periods from the balanced operating point. The tran bench must start the ATE in the same way or settle for several thermal time constants.
     - The core testbench (benches/core_tran.sp). The tran bench of release 2 is not built.
