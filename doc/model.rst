Real-number model
=================

The model (``model/denharm_model.sv``) follows the signal path. It runs the
counter's own RTL from the clock, retimes the fourteen taps on the next edge and
gives each tap its own rise and fall delay and the delay of its strings. Each output
sums its taps with the summer's conductance shares and passes the sum through the
ladder's three poles and a delay, then through the amplifier's closed loop (one pole
at the loop gain times 2 MHz and a delay that makes up its measured phase at 1 MHz).
The amplifier's HD2 and HD3 are added as a square and a cube of its delayed output,
sized and delayed so that they give the measured closed-loop phasors at the measured
level. The pin resistor and the pin load (20 pF, then 100 nF, 11 kOhm and 2 kOhm
with 4.7 nF) are integrated with a fourth-order Runge-Kutta step of 1/1024 of a
period. The amplifier output is held at vcm while the counter's settle output is
high, as the mute switch does.

The model reads its parameters at run time from a file of ``name index value`` lines
(``+params=FILE``) and writes both pins over the analysed window (``+wave=FILE``) in
the format that ``denharm/measure.py`` reads. A run takes about 0.5 s in Icarus.

Model bench
-----------

``scripts/model_bench.py`` is the ``model`` bench of ``signoff/denharm.toml``. At
the corner where it runs it simulates, through signoff's header and netlist:

.. list-table::
   :header-rows: 1

   * - deck
     - circuit
     - figures for the model
   * - weights
     - summer array into both ladders and the 50 kOhm input resistors, AC from each
       tap in turn
     - conductance share of every tap (10 kHz) and the delay of its strings against
       the mean of its output (1 MHz)
   * - network
     - summer with all taps tied, ladders, bias and both amplifiers into the pin
       loads, AC at every trim code, then the loop gain by the Tian method
     - three poles and a delay of each ladder at every code, closed-loop gain and
       phase, loop gain at 2 MHz, pin resistor
   * - drivers
     - clock, reset and the phase inputs from sources through 1 kOhm, square drivers
       into the summer array and the ladders, 1.09 us
     - delay from the clock edge to each tap's rise and fall through vref/2
   * - amplifier
     - clean 1 MHz sines on the taps of each output, at the fundamental of that
       output's taps, through the summer and the ladders into both amplifiers and
       the pin loads, settle falling at 1.021 us, to the end of the top record
     - closed-loop HD2 and HD3 of each amplifier at its output, as phasors
   * - top
     - ``bench/top.sp`` and ``bench/top_circuit.sp`` as they stand, with their
       includes inlined
     - THD, HD2 and HD3 of each pin from ``python3 -m denharm.measure top``

The bench reads the end of the top record from the tran line of ``bench/top.sp`` and
the analysed periods from the top bench's post line, and uses both for the amplifier
deck, the model and the measurement. It prints the block figures, the model's THD,
HD2 and HD3 of each pin, the transistors' THD of each pin and ``thd_error_db``, the
worse pin's difference of THD. The block benches took 107 s at tt (weights 4 s,
network 8 s, drivers 57 s, amplifier 38 s) while other jobs shared the machine.

Results at tt
-------------

``make model`` on commit 9a5b02b, 2026-12-23, extracted summer array, trim code 7,
with the one-period top deck (``doc/model_tt.csv``). The whole bench took 4 min 40 s,
and the clean-clone ``.ci/run`` of the same commit printed the same figures to every
digit in 4 min 24 s.

.. list-table::
   :header-rows: 1

   * - figure
     - model, I
     - transistors, I
     - model, Q
     - transistors, Q
   * - THD H2 to H13
     - -67.36 dBc
     - -67.38 dBc
     - -67.78 dBc
     - -67.35 dBc
   * - HD2
     - -68.75 dBc
     - -68.59 dBc
     - -68.54 dBc
     - -67.99 dBc
   * - HD3
     - -75.24 dBc
     - -75.64 dBc
     - -79.19 dBc
     - -78.79 dBc
   * - fundamental
     - 204.13 mV
     - 203.49 mV (top bench)
     - 204.13 mV
     - 203.74 mV (top bench)
   * - I/Q phase error
     - 0.016 degree
     - -0.077 degree
     -
     -

``thd_error_db`` is 0.43 dB against the limit of 3 dB (row ``model_agreement``),
and within the 1 dB aim. The block figures behind it:

.. list-table::
   :header-rows: 1

   * - block figure
     - I
     - Q
   * - weights w1, w2, w3 against w0
     - 0.92308, 0.70513, 0.38461
     - 0.92308, 0.70513, 0.38461
   * - spread of the string delays
     - 158 ps
     - 157 ps
   * - tap delay (mean), skew, largest fall less rise
     - 755.7 ps, 34.4 ps, 8.8 ps
     -
   * - ladder poles, delay
     - 2.910, 8.353, 10.046 MHz, 0.65 ns
     - 2.912, 8.198, 10.228 MHz, 0.65 ns
   * - ladder -3 dB corner (AC)
     - 2.473 MHz
     - 2.472 MHz
   * - amplifier closed-loop gain, phase at 1 MHz
     - 0.9958, -7.14 degree
     - 0.9958, -7.14 degree
   * - loop gain at 2 MHz
     - 7.48
     - 7.48
   * - amplifier HD2, HD3 at its output
     - -68.62, -86.80 dBc
     - -68.53, -86.67 dBc
   * - pin resistor
     - 991 Ohm
     - 991 Ohm

The weights are the drawn ratios, since the bench runs without mismatch. The
limits of the agreement are discussed in ``doc/design_notes.rst`` ("What limits the
agreement between model and transistors").

THD against the trim code
-------------------------

``make model-sweep``, 2026-12-23, ran the model bench's block benches without the top
transient at tt, ss_cold and ff_hot (``signoff sim build/model_records.toml
model_blocks --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/model/sweep``),
and then the model at every code with the ladder fit of that code and that run's
other block figures. The amplifier's HD2 and HD3 come from the code that
``trim/codes.sp`` held then (7, 2 and 14) and are scaled with the amplitude at the
other codes. ``make trim`` has since set the ss code to 1, the filter bench's own
choice, and this sweep was not run again.
The table gives the worse pin's THD (dBc) and the -3 dB corner of the I ladder from
the network AC (MHz). Every figure is in ``doc/model_sweep.csv``, with the corners of
the fitted poles beside the AC ones (they lie 0.005 to 0.026 MHz higher).

====  ========  ========  ========  ========  ========  ========
code  tt THD    tt fc     ss THD    ss fc     ff THD    ff fc
====  ========  ========  ========  ========  ========  ========
0     -66.74    3.148     -66.33    2.645     -65.85    3.794
1     -66.83    3.031     -66.40    2.542     -65.93    3.655
2     -66.92    2.925     -66.47    2.448     -66.01    3.520
3     -67.01    2.818     -66.54    2.365     -66.09    3.400
4     -67.10    2.723     -66.60    2.283     -66.17    3.291
5     -67.18    2.639     -66.67    2.206     -66.25    3.180
6     -67.26    2.553     -66.74    2.137     -66.33    3.080
7     -67.35    2.473     -66.81    2.075     -66.40    2.990
8     -67.43    2.401     -66.87    2.009     -66.48    2.903
9     -67.51    2.336     -66.94    1.951     -66.55    2.817
10    -67.59    2.267     -66.99    1.897     -66.62    2.739
11    -67.67    2.204     -67.05    1.848     -66.70    2.668
12    -67.75    2.147     -67.11    1.796     -66.77    2.599
13    -67.83    2.094     -67.16    1.748     -66.84    2.530
14    -67.90    2.040     -67.22    1.705     -66.91    2.466
15    -67.98    1.989     -67.28    1.665     -66.98    2.407
====  ========  ========  ========  ========  ========  ========

THD falls by 1.1 to 1.2 dB from code 0 to code 15 at every corner, because the
fundamental drops by 4 to 8% while the amplifier's HD2 is held to a fixed polynomial,
and a larger capacitor takes more of H3 and H5. Every code stays below -65.8 dBc,
so the trim code does not bear on the THD rows. The ss_cold corner at code 2 is
2.448 MHz at 0 C and 1.08 V; the trim search itself runs at 27 C.

Mismatch histograms
-------------------

``make model-mc SEED=7``, 2026-12-23, ran the block benches at tt without mismatch
(``build/model/mc_nominal``) and with four fixed seeds (``--samples 4 --seed 7``,
``build/model/mc_seeds_7``). Its draw was stopped and run again after a fix of the
tap-delay sigma, with the same seeds and the step that the target runs last::

    python3 scripts/model_records.py mc --folder build/model/mc_nominal \
      --seeds build/model/mc_seeds_7 --samples 1000 --seed 7 --csv doc/model_mc.csv

It drew 1000 samples (12 min) with these sigmas:

.. list-table::
   :header-rows: 1

   * - parameter
     - sigma
     - source
   * - weights w0, w1, w2, w3
     - 0.048, 0.034, 0.062, 0.080 %
     - the four seeds of the weights AC on the extracted array
   * - tap delay, common to both edges
     - 4.84 ps
     - the four seeds of the driver transient, less each output's mean
   * - tap duty (fall less rise)
     - 6.23 ps
     - the four seeds of the driver transient
   * - ladder R C, all three poles together
     - 0.432 %
     - the kit's rppd figures for the six 5 kOhm units of R2 and R3
   * - ladder gain
     - 0.271 %
     - the kit's rppd figures for Rin against R1 + R2 + R3
   * - amplifier gain
     - 0.223 %
     - the four seeds of the network AC
   * - amplifier phase at 1 MHz
     - 0.159 degree (441 ps)
     - the four seeds of the network AC
   * - amplifier HD2
     - 0.45 dB
     - the four seeds of the amplifier transient

The specification names the 30-seed summer run as the source of the weight and delay
sigmas, but that run records only HD3 and the tap skew of each seed, not the weights.
The block benches' seeds give the weights directly, and their HD3 spread can be held
against the 30-seed run's worst (-71.3 dBc). The cmim figure gives 0.02 to 0.04 % for
C1 to C3, which was left out. Four seeds give each sigma to about 35 %.

.. list-table::
   :header-rows: 1

   * - figure (1000 samples)
     - model
     - transistors
   * - THD, worse pin, worst
     - -65.90 dBc
     -
   * - HD3, worse pin, worst
     - -70.72 dBc
     - -71.3 dBc at the sums, worst of 30 seeds (summer bench)
   * - I/Q phase error, mean and sigma
     - 0.018 and 0.292 degree
     -
   * - I/Q phase error, worst of 1000
     - 0.98 degree
     -
   * - I/Q phase error, median of the worst of each 8
     - 0.53 degree
     - -0.41 degree, worst of 8 seeds (seed 5, top bench)

The model's I/Q spread is about 1.3 times that of the transistors' eight seeds. Most
of it comes from the amplifier phase, whose sigma rests on eight amplifiers. Every
sample is in ``doc/model_mc.csv``. The histograms:

====================  =====  ====================  =====  ======================  =====
THD, worse pin (dBc)  count  HD3, worse pin (dBc)  count  I/Q phase (degree)      count
====================  =====  ====================  =====  ======================  =====
-68.24 to -68.00      11     -80.91 to -79.89      3      -0.888 to -0.701        6
-68.00 to -67.77      40     -79.89 to -78.87      5      -0.701 to -0.515        34
-67.77 to -67.54      136    -78.87 to -77.85      28     -0.515 to -0.328        74
-67.54 to -67.30      197    -77.85 to -76.83      86     -0.328 to -0.141        166
-67.30 to -67.07      230    -76.83 to -75.81      155    -0.141 to 0.046         270
-67.07 to -66.83      194    -75.81 to -74.79      248    0.046 to 0.233          212
-66.83 to -66.60      126    -74.79 to -73.77      257    0.233 to 0.419          152
-66.60 to -66.37      49     -73.77 to -72.75      153    0.419 to 0.606          66
-66.37 to -66.13      11     -72.75 to -71.73      56     0.606 to 0.793          16
-66.13 to -65.90      6      -71.73 to -70.72      9      0.793 to 0.980          4
====================  =====  ====================  =====  ======================  =====

Not done
--------

- The model bench ran at tt only. Its block benches ran at ss_cold and ff_hot for
  the sweep, but the model was not compared with the top transient there.
- ``make model`` was not run as a whole on the final tree. Its two steps were run as
  listed above, the first before the driver bench's phase sources moved from 0.2 to
  1 ns after the clock edge. The sweep at tt, with the new sources, gives the same
  THD within 0.02 dB at code 7.
