# denharm

denharm is a quadrature sine source for a wearable bio-impedance chip on IHP SG13G2. It
delivers I and Q sinusoids of 200 mV peak at two pins by digital harmonic cancellation,
at ten output frequencies from 10 kHz to 10 MHz chosen by a static band code, with
1 MHz as the main point. A self-correcting 16-state Johnson counter clocked at 16 f0
gives sixteen phases 22.5 degrees apart. Each output sums seven of them through rppd
strings whose counts follow cos(22.5 degrees x k), which cancels every odd harmonic
below the 15th. A trimmed third-order RC ladder removes H15 and H17, and a class-AB
amplifier drives each pin through 1 kOhm. Each output has two ladders on its sum node,
the 1 MHz ladder for 1 to 10 MHz and a scaled ladder of ten times larger resistors for
10 to 500 kHz, and the band code selects the ladder, its capacitor banks, the
amplifier's feedback pair and its bias code.

```
 clk 16 f0 ──► johnson_counter ─16 phases─► square_drivers ─14 taps─► summer_array ─sum_i─► rc_ladder, rc_ladder_scaled ─► output_amp ─► out_i
 rst_n ──────►  (11 flops, band                (retiming flops,          (I and Q rppd    ─sum_q─► rc_ladder, rc_ladder_scaled ─► output_amp ─► out_q
 band[3:0] ──►   decoder)  ─ bank, pair and bias controls ──────────────────────────────────────────▲ trim[3:0] ─────────────▲ vcm, bias
 vref 0.8 V ─────────────────────────────────► square_drivers, bias_gen (vcm = vref/2) ─────────────────────────────────────────┘
```

The datasheet (`doc/datasheet.md`) gives the pins, the figures over every corner with
their view and run, the trim codes, the noise estimate, start-up and the integration
notes.

## Blocks

| cell | file | content |
|---|---|---|
| johnson_counter | `rtl/johnson_counter.sv` and `rtl/band_decoder.sv`, written to SPICE by `make counter` | 8-flop ring with majority correction on stages 0 and 4, settle timer of 16, 32 or 48 clocks (3 flops), band decoder |
| square_drivers | `netlist/square_drivers.sp` | clock buffer, 14 retiming flops, identical predrivers, one leg for each string, dummy width up to the w0 load |
| summer_array | `netlist/summer_array.sp` (written by `scripts/summer_netlist.py`), drawn by `scripts/summer_layout.py` | eight- and seven-unit strings of 27 kOhm rppd units, (2, 8), (0, 9), (1, 6), (2, 2) for w0 to w3, 716 units, common centroid with I and Q interleaved |
| rc_ladder | `netlist/rc_ladder.sp` | 1 MHz ladder for 1 to 10 MHz, C1 behind a series rppd resistor, a base bank for 10 MHz and banks added at 5, 2 and 1 MHz, each with 4-bit trim units |
| rc_ladder_scaled | `netlist/rc_ladder_scaled.sp` | ladder of ten times larger resistors for 10 to 500 kHz, 34.7 kOhm in series after the sum node, a base bank for 500 kHz and banks added down to 10 kHz, each with 4-bit trim units, every bank off at 1 to 10 MHz |
| output_amp | `netlist/output_amp.sp` | folded-cascode PMOS input with three switched segment groups, class-AB output, settle switches across rhigh (a second one at 5 and 10 MHz), Rin for each ladder and Rf for the scaled, 1, 2, 5 and 10 MHz points joined at the virtual ground by NMOS switches, shift resistors that hold the output at 1.25 vcm, 1 kOhm to the pin |
| bias_gen | `netlist/bias_gen.sp` | weak-inversion beta multiplier with start-up, vcm divider |
| denharm | `netlist/denharm.sp` | top level |

## Band code

`band[3:0]` is static and may change only while `rst_n` is low. Codes 10 to 15 run as
the 1 MHz point.

| band | f0 | clk | ladder | feedback pair | bias code | settle window |
|---|---|---|---|---|---|---|
| 0 to 5 | 10, 20, 50, 100, 200, 500 kHz | 0.16 to 8 MHz | scaled, six bank states | scaled (500 kOhm) | 0 | 16 clocks |
| 6 | 1 MHz | 16 MHz | 1 MHz, all banks | 1 MHz (50 kOhm) | 0 | 16 clocks |
| 7 | 2 MHz | 32 MHz | 1 MHz, banks for 2 MHz | gain x1.02 | 1 | 32 clocks |
| 8 | 5 MHz | 80 MHz | 1 MHz, banks for 5 MHz | gain x1.15 | 2 | 48 clocks |
| 9 | 10 MHz | 160 MHz | 1 MHz, base bank | gain x1.52 | 3 | 48 clocks |

The counter's `settle` output is high while `rst_n` is low and for the window after its
release. While it is high, a switch across each amplifier's rhigh (with a second one at 5
and 10 MHz) lets the class-AB coupling capacitor reach its quiescent voltage quickly, and
the input resistors' switches are open, so the output rests at its DC level of 1.25 vcm
(0.5 V) with no signal. The output DC level is the same at every point, so a change of
band never steps the off-chip 100 nF. At ss and 0 C the bias needs about 2.3 us after a
1 us supply ramp, so `rst_n` must be held low for at least 1.5 us after the supply
reaches 1.08 V.

## Results

The summer array is drawn, and `signoff run signoff/summer_array.toml` signs it off
(SIGNOFF PASS: DRC, LVS, extraction, HD3 of the extracted array at three corners and its
planted fault). Every bench that holds the array simulates the extracted one, and every
other block is schematic. Unless a row says otherwise, the figures come from the
clean-clone `.ci/run` of 2026-12-23 (`signoff run signoff/denharm.toml`).

| figure | limit | tt | ss_cold | ff_hot | view, run |
|---|---|---|---|---|---|
| THD H2 to H13, I pin | at most -50 dBc | -67.4 dBc | -66.4 dBc | -66.6 dBc | extracted summer, CI |
| THD H2 to H13, Q pin | at most -50 dBc | -67.3 dBc | -66.0 dBc | -66.9 dBc | extracted summer, CI |
| fundamental, I and Q pins | 180 to 220 mV | 203.5, 203.7 mV | 201.9, 202.3 mV | 205.3, 205.5 mV | extracted summer, CI |
| I/Q phase error | within 1 degree | -0.08 degree | -0.09 degree | -0.06 degree | extracted summer, CI |
| I/Q phase error, 8 seeds at tt | within 1 degree | -0.41 degree worst (seed 5) | | | extracted summer, CI |
| HD2 at the pins (stretch at tt) | at most -65 dBc | -68.6, -68.0 dBc | -67.1, -66.5 dBc | -68.0, -67.7 dBc | extracted summer, CI |
| power from vdd and vref | at most 0.72 mW at tt | 0.380 mW | 0.262 mW | 0.644 mW | extracted summer, CI |
| drift of the NMOS gate and the pin over the analysed period | none | 0.077 mV, 12.1 uV | 0.060 mV, 21.1 uV | 0.130 mV, 8.9 uV | extracted summer, CI |
| largest change of H2 to H13 against a window 62 us later | at most -90 dBc | -100.9 dBc | -95.7 dBc | -104.5 dBc | extracted summer, `make -j3 long-run` of 2026-12-23 |
| HD3 at the sums, 30 seeds at tt | at most -50 dBc | -71.2 dBc worst (I, seed 22) | | | extracted, CI |
| HD3 of the drawn array alone | at most -50 dBc | -76.3 dBc | -75.8 dBc | -76.7 dBc | extracted, CI (`signoff/summer_array.toml`) |
| filter corner, trimmed | 2.3 to 2.7 MHz | 2.479 MHz (code 7) | 2.546 MHz (code 1) | 2.471 MHz (code 14) | extracted summer, CI |
| amplifier phase margin | at least 60 degrees | 106.4 degrees | 103.5 degrees | 111.2 degrees | extracted summer, CI |
| amplifier loop gain at 2 MHz | at least 4 | 7.48 | 5.72 | 10.30 | extracted summer, CI |
| rail starts of the amplifier, spread | at most 5 mV | 0.0003 mV | 0.0005 mV | 0.0002 mV | extracted summer, CI |
| beta-multiplier current after a ramp | at least 1 uA | 5.04 uA | 3.89 uA | 7.86 uA | schematic, CI |
| output current settling after a 1 us ramp, rst_n held 1.5 us | none (aim 5 us) | 0.83 us | 1.63 us | 0.41 us | schematic, CI |
| the same, rst_n released at the end of the ramp | none (aim 5 us) | 1.0 us | 10.4 us | 0.41 us | schematic, CI |
| model THD against the transistors, worse pin | at most 3 dB at tt | 0.43 dB | | | model and extracted summer, CI |
| model THD, I and Q pins | none | -67.4, -67.8 dBc | | | model, CI |
| model THD over every trim code | none | -66.7 to -68.0 dBc | -66.3 to -67.3 dBc | -65.9 to -67.0 dBc | model, `make model-sweep` of 2026-12-23 |
| model I/Q phase error, 1000 samples at tt | none | 0.29 degree sigma, 0.98 degree worst | | | model, `make model-mc SEED=7` of 2026-12-23 |
| counter bench, reset test | 0 failures, 0 unknown outputs | 0, 0 | | | RTL, CI |
| routed counter: router violations, setup and hold slack at the slow and fast Liberty | 0, at least 0 ns | 0; 28.49, 0.30 ns; 30.09, 0.12 ns | | | routed, CI |
| output noise density at 1 MHz, each pin | none | 76.8 nV/sqrt(Hz) | 70.5 nV/sqrt(Hz) | 88.4 nV/sqrt(Hz) | schematic, `make noise` of 2026-12-23 (estimate) |

"CI" is the clean-clone `.ci/run` of 2026-12-23 on commit a3a9d75
(`signoff run signoff/denharm.toml` and `signoff/summer_array.toml`); the same run of
commit 551c623 gave the same figures. The top bench
analyses one period, 1.575 to 2.575 us, 0.55 us after the settle window closes. The
long runs showed that window settled at every corner: each harmonic H2 to H13 of both
pins changes by at most -95.7 dBc as a phasor against a window 62 us later, five to
thirteen coupling time constants. The model and its records are in `doc/model.rst`, the
crossings (top bench included) in `doc/crossings.rst`, the failures met on the way in
`doc/design_notes.rst`, and the review findings with their fixes in
`doc/design_review.rst`.

The clean-clone `.ci/run` of commit 551c623 (`git clone`, then `bash .ci/run` with an
empty HOME), on 2026-12-23, exited 0 with SIGNOFF PASS for denharm and for
summer_array. Every row was met at every corner and seed, and all four planted faults
were caught. On an otherwise idle machine with 8 cores (AMD EPYC, as `lscpu` names it,
one thread a core) it took 83.7 core-minutes of CPU (83.2 user, 0.5 sys) and 15.3
minutes; its 11 top runs took 36.1 minutes (3.2 to 3.4 a run) and its 30 summer seeds
35.2 (63 to 77 s a seed). The run of commit 19b503f, which changes only documents
after 551c623, gave the same verdicts and figures in 82.2 core-minutes (81.7 user, 0.5
sys) and 14.7 minutes. The run of commit a3a9d75 took 86.8 core-minutes (86.3 user,
0.5 sys) and 15.3 minutes on such a machine, the run of commit 819972e, the same
benches and figures before the datasheet, 71.9 core-minutes (71.5 user, 0.4 sys) and
13.2 minutes, and the run of commit 64258fc 94.9 core-minutes (94.3 user, 0.6 sys) and
17.4 minutes, all with the same verdicts and figures. Earlier commits without the flow
and the faults took 77.5 and 92.7 core-minutes with the same figures, so the speed of
these machines varies by up to a third from run to run. The run times of the benches
of the run of commit a3a9d75, from the times of their run folders (one single-threaded
process a run):

| bench | runs | CPU |
|---|---|---|
| top | 3 corners and 8 seeds | 38.8 min (3.4 to 3.6 min a run) |
| summer | 30 seeds | 36.6 min (64 to 85 s a seed) |
| model | tt | 4.6 min |
| filter | 3 corners | 1.8 min |
| counter_flow | once | 0.7 min |
| amp_loop, amp_dc_state, startup | 3 corners each | 1.1 min |
| faults (three in denharm, one in summer_array) | each row again at its corners | under 1 min (16 and 4 s of wall time) |
| counter, counter_reset, summer_array configuration | | about 1 min |

On a machine of the same kind with 8 cores of a 2.0 GHz Intel Xeon (`lscpu`: "Intel(R)
Xeon(R) Processor", one thread a core), the clean-clone run of commit 551c623 took
170.5 core-minutes (170.2 user, 0.7 sys) and 32.1 minutes, with the same verdicts and
figures: a top run took 6.5 to 7 minutes there with eight at once, and 5.2 minutes
alone. So the 100 core-minutes hold on the EPYC machines and not on that Xeon, which is
about 1.9 times slower a core. A 2-core machine at half the EPYC's speed would need
about 72 to 95 minutes (twice the 71.9 to 94.9 core-minutes of the recorded runs,
shared by 2 cores), and two cores of that Xeon about 70 to 85 minutes, both inside
CI's 120; two cores at half the Xeon's speed would not (`doc/design_notes.rst`, "CI
over its CPU budget on a slower machine").

Every part of the specification is built, and `signoff/pending` is empty.

## Release check

`signoff run signoff/denharm.toml --release` and `signoff run
signoff/summer_array.toml --release` were run in the clean clone of commit a3a9d75
after its `.ci/run`, and again in the clean clone of commit 551c623, the last commit
with a change outside the documents, after its `.ci/run`, both on 2026-12-23. Each run
printed SIGNOFF PASS and exited 0, and both listed the same items.

- denharm: lock, spec (26 of 26 items, every binding row at every corner and seed) and
  faults (3 of 3) passed. logic, liberty, arcs and reference were not applicable,
  because the IP has no Liberty and its rows judge the benches. rebuilt was not
  applicable (no committed view is rebuilt) and goals too (no goal has a bound).
- summer_array: lock, DRC, LVS, extraction, spec (HD3 of the extracted array, 2 of 2)
  and faults (1 of 1) passed. lef, rebuilt and goals were not applicable.

No row was listed as unmet, and `signoff/pending` is empty.

## Planted faults

Each fault is a patch under `tests/faults/` that signoff applies to a copy of the
project. Its first lines say that it is a deliberate test bug. The clean-clone run of
CI caught all four.

| fault | configuration | caught by |
|---|---|---|
| the port texts of the tap_q2 and tap_q3 buses exchanged in the layout | `signoff/summer_array.toml` | LVS |
| the amplifier's Miller capacitor at three times its size (2.4 pF), which moves the loop gain that the model reads | `signoff/denharm.toml` | amp_loop_gain: 2.7, 2.1 and 3.7 at tt, ss_cold and ff_hot, against at least 4 |
| the gates of the amplifier's input pair exchanged, so the feedback turns positive | `signoff/denharm.toml` | amp_one_dc_state: 1041 to 1285 mV against at most 5 mV |
| one term of stage 0's majority vote dropped in the counter | `signoff/denharm.toml` | counter_bench: 17 failed checks |

## Tools

The project needs these tools on the path: `signoff` (the project's sign-off), ngspice 45
with the IHP SG13G2 models under `$PDK_ROOT`, Yosys with read_slang, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, Icarus Verilog and
Python 3 with numpy and pytest, and for the drawn array KLayout (with the kit's PCells and
DRC deck), Magic and Netgen. `signoff run` judges every row of the specification on
the benches listed in `signoff/denharm.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason.

## Use

```
make typ     # THD, amplitude and I/Q phase of both pins at tt
make test    # unit tests, counter benches, signoff run, and the pending list
```

`make corners` repeats `make typ` at tt, ss_cold and ff_hot, `make mc SEED=7` runs the
top bench with 8 fixed mismatch seeds, and `make trim` runs the filter bench through
signoff at the three corners and writes the code that each picks into `trim/codes.sp`.
Every target that simulates the array draws it first and fails when signoff fails.
`.ci/run` installs what CI needs and calls `make test`.

| target | what it does |
|---|---|
| `make summer-netlist` | writes `netlist/summer_array.sp` from the weight table |
| `make gds` | draws `build/gds/summer_array.gds` |
| `make layout` | draws the array and runs its DRC and LVS through signoff |
| `make pex` | the summer bench at tt on the extracted array |
| `make picture` | redraws `doc/summer_array.png` |
| `make -j6 crossings` | each block's shortest bench, and the top bench, at the four crossings (outside CI) |
| `make -j3 long-run` | the top bench run on to a window 62 us later at tt, ss_cold and ff_hot (outside CI, about 70 minutes) |
| `make model` | the model bench at tt: block benches, the model and the top transient, written to `doc/model_tt.csv` |
| `make model-sweep` | the model over every trim code at the three corners, written to `doc/model_sweep.csv` |
| `make model-mc SEED=7` | 1000 fixed-seed mismatch samples of the model, written to `doc/model_mc.csv` |
| `make flow` | the counter through the stock OpenROAD flow, routed and timed at the slow and fast corners |
| `make noise` | output noise of both pins by `.noise` on the schematic blocks, taps held in one state, at tt, ss_cold and ff_hot, and the check that the kit's resistors make noise (outside CI, under a minute) |
| `make plots` | the top bench at tt and the amplifier loops at tt, ss_cold and ff_hot, then the plots in `doc/plots/` drawn by `scripts/datasheet_plots.py` |

`make flow` runs `scripts/logic_flow.sh`, which is also the `counter_flow` bench. It
takes `rtl/johnson_counter.sv` through OpenROAD-flow-scripts (`$FLOW_HOME`) on
sg13g2_stdcell with a 62.5 ns clock, using the configuration and SDC in `flow/`, and
writes everything under `build/flow/`. The routed block is then timed in OpenSTA with
RCX parasitics and the SDC's 5% derates, once with the slow Liberty (1.08 V, 125 C)
and once with the fast one (1.32 V, -40 C). The script prints the detailed router's
violation count and the worst setup and hold slack at each corner, where recovery and
removal on the reset count as setup and hold. `signoff sim signoff/denharm.toml
counter_flow --corner tt` of 2026-12-23 gave 0 violations, 28.49 and 0.30 ns at slow
and 30.09 and 0.12 ns at fast. The script took 49 s of CPU (35.2 user, 13.6 sys) from
a clean `build/flow` on an 8-core AMD EPYC machine shared with other jobs.
