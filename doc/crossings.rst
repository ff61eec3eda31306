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

Every row was met at every crossing, and no bench stopped. All figures are schematic
figures (``signoff sim build/crossings.toml BENCH --corner CROSSING --samples 0``, run
through ``make -j5 crossings`` on 2026-12-22). The summer and filter runs were made with
the schematic summer array before the drawn array was signed off, and the amplifier,
loop and start-up runs after the settle switch was sized.

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - bench, figure (row)
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_fast_passives
     - ff_slow_passives
   * - summer, HD3 of sum_i and sum_q (at most -50 dBc)
     - -77.1, -75.5 dBc
     - -77.8, -76.4 dBc
     - -77.8, -76.9 dBc
     - -77.3, -75.4 dBc
   * - summer, H5 of sum_i and sum_q
     - -71.6, -72.0 dBc
     - -71.7, -72.2 dBc
     - -71.7, -72.2 dBc
     - -71.6, -72.2 dBc
   * - summer, tap skew
     - 33.6 ps
     - 30.8 ps
     - 36.6 ps
     - 11.7 ps
   * - filter, trimmed corner I and Q (2.3 to 2.7 MHz)
     - 2.466 MHz, code 2
     - 2.491 MHz, code 14
     - 2.546 MHz, code 14
     - 2.499 MHz, code 1
   * - filter, corner at the typical code
     - 2.084 MHz
     - 3.024 MHz
     - 3.097 MHz
     - 2.039 MHz
   * - amp_loop, phase margin (at least 60 degrees)
     - 105.7 deg
     - 108.7 deg
     - 99.8 deg
     - 114.8 deg
   * - amp_loop, loop gain at 2 MHz
     - 6.1
     - 10.0
     - 8.5
     - 7.0
   * - amp_dc_state, spread of rail starts (at most 5 mV)
     - 0.0033 mV
     - 0.0011 mV
     - 0.0012 mV
     - 0.0019 mV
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
     - 1.33 us
     - 0.28 us
     - 1.73 us
     - 0.82 us
   * - startup, peak output current after the 1 us ramp
     - 348 uA
     - 354 uA
     - 173 uA
     - 625 uA

The settling after the 1 ms ramp is 0 at every crossing, because the output current is
already within 10% of its final value when the ramp ends. The top bench was not run at
the crossings.
