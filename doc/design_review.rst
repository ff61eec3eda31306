Design review
=============

The architecture was reviewed once before design work, by hand calculation. The table
keeps each finding with its failing case, its severity, the fix, and the bench
that now covers it. Figures are schematic figures from the ``signoff run`` of 2026-12-22
that the README names, at tt unless seeds are named.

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
     - every weight is 11, 10, 8 or 4 identical strings of four units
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
       at L = 0.5 um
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
