Crossings
=========

Before the corners count as closed, each block's shortest bench was run once at the
crossings that the supply, temperature and process ranges allow. The four crossings
are corners of ``scripts/crossings.toml``, which ``make crossings`` copies to
``build/crossings.toml`` so that CI never runs it:

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - supply
     - temperature
     - resistors and capacitors
     - trim code
   * - ss_cold_high_supply
     - ss
     - 1.32 V
     - 0 C
     - wcs
     - slow (2)
   * - ff_hot_low_supply
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - fast (14)
   * - ss_fast_passives
     - ss
     - 1.08 V
     - 0 C
     - bcs
     - fast (14)
   * - ff_slow_passives
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - slow (2)

The passive crossings take the trim code of their resistor and capacitor corner,
because the trim search reads the ladder's RC and the passives set it. The filter
bench searches its own code at each crossing.

Every row was met at every crossing, and no bench stopped. The summer array is the
extracted one, and every other block is schematic (``signoff sim build/crossings.toml
BENCH --corner CROSSING --samples 0``, run through ``make -j3 crossings`` on 2026-12-23
with the mute switch and the 530 kOhm rhigh in the amplifier). The summer bench was run
again at the four crossings after its deck took the clock-edge breakpoints of
``bench/step_schedule.sp`` (the same command, on 2026-12-23 with the decks of commit
230bf82). HD3 of sum_i at ss_cold_high_supply moved from -75.9 to -74.5 dBc. The new
deck with the old 0.25 ns step limit gave -74.7 dBc and with reltol 1e-4 -74.7 dBc, so
the breakpoints at the edges, not the longer steps between them, account for the move.

The summer rows below are from a third run of the summer bench at the four crossings
(``signoff sim build/crossings.toml summer --corner CROSSING --samples 0``,
2026-12-23), after its deck replaced the counter by phase sources and started inside
the running cycle (design notes, "Summer bench without the counter"). Against the
second run, HD3 moved by at most 0.33 dB (sum_q at ss_cold_high_supply), H5 by at most
0.36 dB (sum_q at ff_slow_passives) and the tap skew by at most 3.8 ps
(ff_hot_low_supply). In each run the window that starts 50 ns earlier differs from the
analysed one by -95.0 dBc or less (largest change of H2 to H13 as a phasor), so the
ladders have settled although they start from the running state at tt. The phase
sources keep their tt timing at every crossing. At ss_fast_passives, the slowest for
the logic, they switch 0.10 ns after clkb crosses half supply (a 0.14 us run of the
deck at that crossing), where the counter's own outputs would come later, and the tap
skew there stayed within 1 ps of the run with the counter. Without the counter, this
bench no longer exercises the counter's same-edge path into the retiming flops at the
crossings.

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - bench, figure (row)
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_fast_passives
     - ff_slow_passives
   * - summer, HD3 of sum_i and sum_q (at most -50 dBc)
     - -74.6, -78.7 dBc
     - -75.4, -78.3 dBc
     - -74.8, -78.2 dBc
     - -74.9, -78.6 dBc
   * - summer, H5 of sum_i and sum_q
     - -71.2, -73.1 dBc
     - -71.6, -73.1 dBc
     - -71.5, -73.0 dBc
     - -71.3, -73.4 dBc
   * - summer, tap skew
     - 78.0 ps
     - 65.8 ps
     - 69.1 ps
     - 29.3 ps
   * - filter, trimmed corner I and Q (2.3 to 2.7 MHz)
     - 2.536, 2.534 MHz, code 1
     - 2.473, 2.472 MHz, code 14
     - 2.528, 2.527 MHz, code 14
     - 2.475, 2.474 MHz, code 1
   * - filter, corner at the typical code
     - 2.069 MHz
     - 2.996 MHz
     - 3.068 MHz
     - 2.023 MHz
   * - amp_loop, phase margin (at least 60 degrees)
     - 106.2 deg
     - 109.4 deg
     - 100.5 deg
     - 115.3 deg
   * - amp_loop, loop gain at 2 MHz
     - 6.1
     - 9.9
     - 8.4
     - 7.0
   * - amp_dc_state, spread of rail starts (at most 5 mV)
     - 0.0003 mV
     - 0.0003 mV
     - 0.0003 mV
     - 0.0003 mV
   * - amp_dc_state, offset from vcm (at most 5 mV)
     - 0.48 mV
     - 0.11 mV
     - 0.66 mV
     - 0.42 mV
   * - startup, beta-multiplier current (at least 1 uA)
     - 3.97 uA
     - 7.75 uA
     - 5.18 uA
     - 5.83 uA
   * - startup, output current settling after the 1 us ramp
     - 15.3 us
     - 0.26 us
     - 1.52 us
     - 0.72 us
   * - startup, peak output current after the 1 us ramp
     - 349 uA
     - 359 uA
     - 176 uA
     - 626 uA

The settling after the 1 ms ramp is 0 at every crossing, because the output current is
already within 10% of its final value when the ramp ends. After the 1 us ramp the
settle window closes 1 us after the ramp, before the slow beta multiplier is up at
ss_cold and 1.32 V, so Cab settles through rhigh (8 to 10 us) and the output current
takes 15.3 us. This misses the 5 us aim for start-up. With the reset held 1 us past the
ramp, so that settle falls 2 us after it, the same deck settles in 1.26 us (the bench's
``window`` parameter set to 2 us in a copy of the run folder, also with 3 and 4 us). The tap skew is that of the extracted array, whose w3 taps
arrive 15 to 25 ps late. The top bench was not run at the crossings.
