Design review
=============

The architecture was reviewed before design work, by hand calculation (findings 1 to
10), and again after the first transistor-level circuit, from its netlists, its
clean-clone ``signoff run`` and one longer top run (findings 11 to 15), then after the
summer array was drawn, from a clean-clone ``.ci/run`` and its run folders (findings
16 to 20), once more on the plan for the model, the flow and the faults (findings
21 to 25), and on the frequency plan from 10 kHz to 10 MHz (findings 26 to 33). The
table keeps
each finding with its failing case, its severity, the fix, and the bench that now
covers it. Figures of findings 1 to 10 are schematic figures of the first circuit at
tt, from the ``signoff run`` of 2026-12-22 before the weight set changed. Figures of
findings 11 to 25 name their own run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 22 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure at tt
   * - 1
     - Ladder loses 4 dB at 1 MHz with R1 = 3.86 kOhm and Rin as load, so the
       pin gets 117 to 181 mV with Rf/Rin = 0.58
     - serious
     - Rin = 50 kOhm rppd, Rf/Rin = 1.0 from one 12.5 kOhm unit, small Cf across Rf
     - top (fund_i_mv, fund_q_mv), filter
     - 203.9 and 204.3 mV, filter corner 2.465 MHz
   * - 2
     - One string of four units for w0 matches to 1.06%, worst of 30 seeds near
       -52.7 dBc of HD3
     - serious
     - every weight is 11, 10, 8 or 4 identical strings of four units (replaced by
       the two-length set of finding 11, about 0.2% per weight as before)
     - summer, 30 seeds at tt
     - worst of 30 seeds -67.8 dBc
   * - 3
     - Strings of unequal length have unequal distributed delay, a systematic
       HD3 of -55.6 dBc at W = 1 um
     - serious
     - weights differ only in their count of identical strings
     - summer on the schematic with the rppd model capacitance
     - 30 seeds from -72.3 to -67.8 dBc
   * - 4
     - The 1 kOhm and 20 pF corner (8 MHz) sits at crossover and costs 5 to 10
       degrees
     - serious
     - nulling resistor in series with Cc, loop broken with the real ladder and
       pin load
     - amp_loop at every corner
     - pm_deg 105.9, loop gain 7.5 at 2 MHz
   * - 5
     - Cab of 2 pF against the NMOS gate load passes 90% of the drive, HD2 near
       -56 dBc
     - serious
     - Cab 6 pF with 2.65 MOhm rhigh (divider 0.95, corner 10 kHz), output NMOS
       at L = 0.5 um; rhigh is 530 kOhm (corner 50 kHz) since finding 12
     - top (hd2_i_dbc, hd2_q_dbc)
     - -71.5 and -64.8 dBc
   * - 6
     - Summer power with C1 on the node is 13% above its budget
     - minor
     - 45 uW booked for both summers
     - top (power_mw)
     - 0.406 mW, summers 47.3 uW from vref
   * - 7
     - Driver load scales the retiming flop delay, about 200 ps between w0 and
       w3 taps
     - moderate
     - identical predriver after every flop, dummy gate load on the smaller taps
     - summer (tap_skew_ps)
     - 23 to 56 ps over 30 seeds
   * - 8
     - rppd mismatch draws have a mean of one sigma, so ratios of unequal shapes
       take a fixed bias
     - minor
     - Rf and Rin, the vcm pair and the summer units each use one unit geometry
     - summer and top mismatch runs
     - I/Q phase error -0.11 degree, -0.25 degree worst of 8 seeds
   * - 9
     - Cab starts empty after power-up, the output stage shoots through (ff_hot)
       or runs class B (ss_cold) for 100 to 150 us
     - moderate
     - startup bench reports the output current after each ramp and its
       settling time; no rhigh bypass yet
     - startup at every corner
     - settles 113.5 us after a 1 us ramp, peak 574 uA
   * - 10
     - The top bench's operating point is the counter's reset state, so the pins
       sit away from vcm and the 100 nF would start at the wrong voltage
     - moderate
     - the bench starts each 100 nF at vcm through .ic on its far plate, set from
       a first operating point, and prints the drift of the NMOS gate average
     - top (settle_gate_drift_mv)
     - 0.35 mV
   * - 11
     - The first set's quantisation leaves H5 and H7 at -51.6 and -52.0 dBc at the
       sum node, H5 -60.9 dBc at the I pin, THD -58.5 dBc at tt
     - serious
     - strings of eight and seven 27 kOhm units, (2, 8), (0, 9), (1, 6), (2, 2) for
       w0 to w3, each string with its own driver leg
     - summer (sum_h5 to sum_h13 of both sums), top (h5, THD)
     - summer at tt: H3 to H13 of both sums at or below -71.6 dBc; top at tt: H5
       -74.1 and -75.7 dBc (schematic, ``signoff sim`` of 2026-12-22)
   * - 12
     - The top window at 1.2 to 3.2 us is not settled: HD2 of Q moved from -64.8 to
       -67.4 dBc against a window at 14.2 to 16.2 us
     - serious
     - settle switch and timer (finding 13), and a mute switch across Rf while settle
       is high so that Cab settles without the signal; rhigh 530 kOhm; window
       0.55 us after the 16-clock settle window (now 1.575 to 2.575 us); long runs
       with a second window 62 us later
     - top (settle_gate_drift_mv), the long run in the design notes
     - the 1 dB test missed H6 of Q by 0.37 dB after three attempts (third long run,
       tt, extracted summer, 2026-12-23); judged by the phasor test of finding 18, the
       one-period window changes by at most -95.7 dBc over the three corners
   * - 13
     - After a 1 us ramp the output stage shoots through to 574 uA and its current
       settles in 70 to 116 us
     - moderate
     - 2u/0.13u NMOS and 10 kOhm rppd across rhigh while settle is high (reset and
       16 clocks after it)
     - startup (amp_settle_1us_us, amp_settle_1ms_us, ipeak_1us_ua)
     - settles in 1.0 us after the 1 us ramp at tt, peak 331 uA; 10.4 us at ss_cold,
       where the bias comes up after the settle window (schematic)
   * - 14
     - amp_loop's operating point came from ngspice's transient fallback at ss_cold,
       and its nodesets hinted at a second DC state
     - moderate
     - no second state exists: both amplifiers return to vcm from either rail at
       every corner and crossing; the false point came from source stepping through
       the beta multiplier's zero-current state, so the bench sets bias-core nodesets
     - amp_dc_state (rows amp_one_dc_state, amp_rail_start_offset), amp_loop
       (dc_offset_mv)
     - spread 0.0015 mV, offset 0.41 mV, no fallback (schematic, tt)
   * - 15
     - The output quiescent current follows the constant-gm bias, 0.65 mW at
       ff_hot against 0.38 mW at tt
     - minor
     - none, because the power row binds at tt; power is reported at every corner
     - top (power_mw at every corner)
     - 0.384, 0.257 and 0.648 mW at tt, ss_cold and ff_hot (schematic)
   * - 16
     - CI's CPU depends on the machine: the same commit took 121.7 core-minutes here
       and 230 on a 2.0 GHz Xeon, so a 2-core machine would need about 115 minutes
     - serious
     - simulated time that no figure reads is cut: the top bench analyses one period,
       and the summer bench drives the drivers from sources in place of the counter
       and starts inside the running cycle; every corner, seed and row is kept
     - README (CPU of the clean-clone run, each bench and the processor)
     - 77.5 core-minutes and 13.9 minutes on 8 cores (AMD EPYC), model bench in
       (clean-clone ``.ci/run`` of commit 9a5b02b, 2026-12-23); 86.8 core-minutes and
       15.3 minutes with the flow and the faults (commit a3a9d75, 2026-12-23), and 94.9
       core-minutes and 17.4 minutes for commit 64258fc, which changes only documents and a comment;
       83.7 core-minutes and 15.3 minutes for commit 551c623, and 170.5 core-minutes and 32.1
       minutes for the same commit on 8 cores of a 2.0 GHz Xeon, over the budget there
   * - 17
     - trim/codes.sp held code 2 at ss, searched on the schematic array, while the
       filter bench picks code 1 on the extracted array
     - moderate
     - ``make trim`` writes the codes that the filter bench prints through signoff
     - filter (trim_code) against trim/codes.sp
     - codes 7, 1 and 14 in both (``make trim``, 2026-12-23)
   * - 18
     - A 1 dB agreement between the top window and a later one cannot hold for a
       harmonic near -106 dBc
     - minor
     - a window is settled when each harmonic H2 to H13 of both pins changes by at
       most -90 dBc as a phasor against a window five coupling time constants later
     - the long runs at tt, ss_cold and ff_hot in the design notes
     - -100.9, -95.7 and -104.5 dBc at tt, ss_cold and ff_hot
       (``make -j3 long-run``, 2026-12-23)
   * - 19
     - The settle window closes before the bias is up at ss_cold after a 1 us ramp,
       so the output current settles in 10.4 us against the 5 us aim
     - minor
     - rst_n is held 1.5 us past the supply reaching 1.08 V, and the startup bench
       runs that case beside the release at the end of the ramp
     - startup (amp_settle_1us_held_us, amp_settle_1ms_held_us)
     - 0.83, 1.63 and 0.41 us at tt, ss_cold and ff_hot with the reset held
       (schematic, ``signoff sim``, 2026-12-23)
   * - 20
     - In a fresh clone ``make typ`` printed every figure as not measured and exited
       0, because it did not draw the array and piped signoff through grep
     - serious
     - every target that simulates the array builds it and the counter, and the
       targets run with pipefail
     - ``make typ`` in a fresh clone
     - THD -67.38 and -67.35 dBc at tt, exit 0; with the array removed, signoff exits
       1 and so does the pipe (2026-12-23)
   * - 21
     - The named cuts alone leave CI at 92 to 103 core-minutes
     - serious
     - the summer bench also starts inside the running cycle, which takes its lead-in
       from 0.5 to 0.25 us; the top lead-in stays, because a window 0.25 us earlier
       changed by -88.8 dBc
     - README (CPU of the clean-clone run)
     - 77.5 core-minutes and 13.9 minutes on 8 cores (AMD EPYC), model bench in
       (clean-clone ``.ci/run`` of commit 9a5b02b, 2026-12-23); 86.8 core-minutes and
       15.3 minutes with the flow and the faults (commit a3a9d75, 2026-12-23), and 94.9
       core-minutes and 17.4 minutes for commit 64258fc, which changes only documents and a comment;
       83.7 core-minutes and 15.3 minutes for commit 551c623, and 170.5 core-minutes and 32.1
       minutes for the same commit on 8 cores of a 2.0 GHz Xeon, over the budget there
   * - 22
     - ``make trim`` and the filter bench searched different netlists and supplies
     - serious
     - one search path, the filter bench through signoff, at 27 C and 1.2 V
     - filter (trim_code) against trim/codes.sp
     - codes 7, 1 and 14 in both
   * - 23
     - A ladder resistor slip is re-centred by the trim search, so it makes no fault
     - serious
     - the fault that moves a model figure is the amplifier's Miller capacitor at three
       times its size, which no trim re-centres. No sizing slip of the compensation
       broke the 60 degree phase margin, so the loop gain at 2 MHz, which the model
       reads, got a row of its own (at least 4, every corner)
     - faults (amp_loop_gain at tt, ss_cold and ff_hot)
     - caught at all three corners, 2.7, 2.1 and 3.7 against at least 4, and 7.48, 5.72
       and 10.30 without the fault (clean-clone ``.ci/run`` of commit a3a9d75,
       2026-12-23)
   * - 24
     - A model that draws only weights and tap delays gives an I/Q spread five to ten
       times narrower than the transistors
     - serious
     - the model also draws the ladders' R and C and the amplifier's gain, phase and
       HD2
     - ``make model-mc SEED=7`` against the top bench's eight seeds
     - I/Q sigma 0.29 degree, median worst of 8 samples 0.53 against
       -0.41 degree worst of the 8 transistor seeds (``make model-mc SEED=7``,
       2026-12-23)
   * - 25
     - A 0.3 dB test on a harmonic fails with no real change, and one analysed period
       drops the gate-drift figure
     - moderate
     - a bench change is judged by the phasor change of each harmonic (at most
       -90 dBc), the fundamental (0.5 mV) and the I/Q phase (0.02 degree); the top
       bench prints the drift of each gate and pin over its period
     - the comparisons in the design notes; top (settle_gate_drift_mv,
       settle_pin_drift_uv) at every corner and seed
     - top at tt: at most -118.1 dBc, 0.4 uV and 0.0003 degree against the old deck;
       drift 0.077 mV and 12.1 uV
   * - 26
     - The 1 MHz ladder and one feedback pair serve 2 to 10 MHz, so the pin follows the
       pin network's 0.89, 0.79 and 0.60 and gets 177 mV at 5 MHz and 134 mV at 10 MHz
     - serious
     - own feedback resistors for 2, 5 and 10 MHz (gain x1.02, x1.15, x1.52), each joined
       at the virtual ground, and one raised output DC level at every point
     - top at 10 MHz (fund_i_mv, fund_q_mv, tt, CI); ``make plan`` at every point and
       corner; amp_loop for every pair
     - fundamental at 10 MHz 194.2 and 195.1 mV, at 5 MHz 194.2 and 194.9 mV (CI and ``make plan`` at tt, commit aaf454b)
   * - 27
     - Equal capacitor slices cannot scale a node that carries fixed capacitance, so the
       corner comes out 19 to 43% low at 10 MHz with one trim code
     - serious
     - unequal banks sized against each node's fixed capacitance, C1 of the 1 MHz ladder
       behind a series resistor off the sum node, and trim bits on every bank
     - filter (fc_error_worst_pct at every point and corner, row at most 8%)
     - worst error 13.5% at tt and 16.8% at ff_hot, ss_cold not measured, with banks sized against the first-cut amplifier (CI); listed in ``signoff/pending``
   * - 28
     - A ladder of x100 resistors carries as much capacitance of its own as the 50 kHz
       point needs
     - serious
     - one scaled ladder of x10 resistors, none above about 500 kOhm, its capacitance
       from about x10 to x0.2 of the 1 MHz ladder's
     - filter (fc_error_worst_pct)
     - the scaled ladder's largest resistor is 187.5 kOhm; its six points lie within 0.1% of each other at the code (filter bench, tt, CI)
   * - 29
     - A bias code that scales today's devices raises gm by only x3.5 at x8 current, and
       the loop gain at 2 f0 comes to 2.0 at 10 MHz and ss_cold
     - serious
     - the bias code switches whole unit segments of the input pair, tail and fold; the
       replica stays at 5 uA; the virtual-ground switch and each pair's Cf are sized for
       the new crossover
     - amp_loop (pm_worst_deg, loop_gain_2f0_worst at every corner, rows at least 60
       degrees and 4)
     - worst phase margin 70.4, 71.2 and 70.9 degrees and worst loop gain at 2 f0 6.03, 4.79 and 7.90 at tt, ss_cold and ff_hot (amp_loop, ``signoff sim`` of commit aaf454b)
   * - 30
     - Every amplifier current x8 at 10 MHz needs about 2.6 mW against 1.44 mW
     - serious
     - only the first stage and fold scale, and the output stage keeps its quiescent
       current
     - top at 10 MHz (power_mw, tt, CI, row at most 1.44 mW); ``make plan``
     - 1.429 mW at 10 MHz against 1.44 mW, 0.769 mW at 5 MHz (top bench, tt, CI and ``make plan``)
   * - 31
     - 333 mV at the output does not fit around 0.4 V at 1.08 V, and a DC level that
       changes by band steps the off-chip 100 nF
     - serious
     - one raised DC level at every point, held by the mute through the settle window
     - top at 10 MHz (fundamental, THD); amp_dc_state (distance from the designed
       level, every corner); ``make plan`` (DC level of every point)
     - DC level 499.6 to 499.8 mV at every point at tt (``make plan``); rail starts 1.2 to 1.6 mV from the designed level (amp_dc_state)
   * - 32
     - A fixed settle window of at least 1 us makes the 10 MHz run about 270 clocks, too
       long for CI
     - serious
     - the window is a clock count for each point (16, 32 or 48 clocks) with a
       lower-resistance settle path at 5 and 10 MHz, so the 10 MHz run ends 109 clocks in
     - top at 10 MHz (settle_pin_drift_uv, tt, CI, row at most 125 uV); the CPU record
     - the 10 MHz run ends 109.2 clocks in and took about 10 core-minutes; its pins drift 166 uV over the period against the row's 125 uV, listed in ``signoff/pending``
   * - 33
     - At ff_hot the 10 kHz point fails: THD above -50 dBc, fundamentals above 220 mV
     - serious
     - not fixed; in ``signoff/pending``
     - ``make plan`` at ff_hot, not yet run
     - -73.1 dBc, 219.5 mV (``make plan`` of commit aaf454b, extracted summer)
