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
     - slow (1)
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
     - slow (1)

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
   * - startup, the same with rst_n held 1.5 us past 1.08 V
     - 1.29 us
     - 0.26 us
     - 1.72 us
     - 0.72 us
   * - startup, peak output current after the 1 us ramp
     - 349 uA
     - 359 uA
     - 176 uA
     - 626 uA
   * - top, THD of the I and Q pins (at most -50 dBc)
     - -64.6, -64.3 dBc
     - -65.6, -66.0 dBc
     - -68.8, -68.8 dBc
     - -65.1, -65.2 dBc
   * - top, fundamental of the I and Q pins (180 to 220 mV)
     - 202.0, 202.3 mV
     - 205.2, 205.4 mV
     - 206.2, 206.4 mV
     - 200.9, 201.2 mV
   * - top, I/Q phase error (within 1 degree)
     - -0.085 deg
     - -0.062 deg
     - -0.074 deg
     - -0.069 deg
   * - top, HD2 of the I and Q pins
     - -65.0, -64.6 dBc
     - -66.8, -66.8 dBc
     - -70.8, -69.9 dBc
     - -66.0, -65.6 dBc
   * - top, power
     - 0.326 mW
     - 0.514 mW
     - 0.334 mW
     - 0.498 mW
   * - top, drift of the NMOS gate and the pin over the period
     - 0.050 mV, 13.5 uV
     - 0.138 mV, 10.8 uV
     - 0.134 mV, 17.7 uV
     - 0.058 mV, 10.2 uV

The settling after the 1 ms ramp is 0 at every crossing, because the output current is
already within 10% of its final value when the ramp ends. When rst_n is released at the
end of the 1 us ramp, the settle window closes 1 us later, before the slow beta
multiplier is up at ss_cold and 1.32 V, so Cab settles through rhigh and the output
current takes 15.3 us against the 5 us aim. With rst_n held 1.5 us after the supply
reaches 1.08 V, as the integration rule asks, it takes 1.29 us there (startup bench
with both cases, 2026-12-23). The tap skew is that of the extracted array, whose w3
taps arrive 15 to 25 ps late.

The top bench joined the crossings once the summer bench no longer held the counter,
so that the counter's same-edge path into the retiming flops is still run there. Its
rows are from ``make build/crossings/top.log`` (``signoff sim build/crossings.toml top
--corner CROSSING --samples 0`` at each crossing, 2026-12-23, one-period deck, commit
0acd933, slow code 1). Every binding row is met. HD2 misses the -65 dBc stretch limit at
ss_cold_high_supply by 0.03 dB (I) and 0.4 dB (Q). That limit binds at tt only. The
filter, amp_loop and amp_dc_state rows were run again with the slow code 1 on the same
day and gave the figures above to the printed digits.
