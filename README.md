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
(DRC, LVS, extraction, HD3 of the extracted array at three corners and its planted
fault). Every bench that holds the array simulates the extracted one, and every other
block is schematic. "CI" below is the clean-clone `.ci/run` of commit aaf454b on
2026-12-24 (`signoff run` of both configurations, empty HOME). It ran with an empty
pending list and ended in SIGNOFF FAIL on exactly the four rows now listed in
`signoff/pending`. The clean-clone run of commit b658740, with that list, gave SIGNOFF
OPEN for denharm (not SIGNOFF PASS) in 176.8 core-minutes (176.1 user, 0.7 sys) and
41.9 minutes, and SIGNOFF FAIL for summer_array, whose HD3 bench still instanced the
ladder at its old ports, so .ci/run exited 2. The bench was mended in the next commit
(HD3 -75.6 and -77.9 dBc at tt, `signoff sim`), and `signoff run
signoff/summer_array.toml` on it gave SIGNOFF PASS. The clean-clone run of commit
ca2f2c7, which changed documents only, gave SIGNOFF OPEN for denharm on the same four
rows and SIGNOFF PASS for summer_array, and .ci/run exited 0.

| figure | limit | tt | ss_cold | ff_hot | view, run |
|---|---|---|---|---|---|
| THD H2 to H13 at 1 MHz, worse pin | at most -50 dBc | -69.3 dBc | -68.4 dBc | -67.7 dBc | extracted summer, CI |
| fundamental at 1 MHz, I and Q pins | 180 to 220 mV | 203.0, 203.5 mV | 201.1, 201.8 mV | 205.5, 205.7 mV | extracted summer, CI |
| I/Q phase error at 1 MHz | within 1 degree | -0.10 degree | -0.13 degree | -0.05 degree | extracted summer, CI |
| I/Q phase error, 8 seeds at tt | within 1 degree | -0.60 degree worst (seed 1) | | | extracted summer, CI |
| HD3 at the sums, 30 seeds at tt | at most -50 dBc | -71.9 dBc worst (I, seed 22) | | | extracted, CI of commit b658740 |
| HD2 at the pins (stretch at tt) | at most -65 dBc | -71.7, -71.9 dBc | | | extracted summer, CI |
| power from vdd and vref at 1 MHz | at most 0.72 mW at tt | 0.436 mW | 0.303 mW | 0.723 mW | extracted summer, CI |
| drift of a pin over the analysed period at 1 MHz | none | 72.6 uV | 60.5 uV | 58.5 uV | extracted summer, CI |
| 1 MHz ladder corner, trimmed, I | 2.3 to 2.7 MHz | 2.642 MHz (code 5) | not measured | 2.615 MHz (code 12) | extracted summer, CI |
| worst ladder corner error, every point, one code | at most 8% | 13.5% | not measured | 16.8% | extracted summer, CI |
| amplifier phase margin at 1 MHz, worst over every point | at least 60 degrees | 84.5, 70.4 degrees | 82.3, 71.2 degrees | 87.8, 70.9 degrees | extracted summer, `signoff sim` of commit aaf454b |
| loop gain at 2 MHz at 1 MHz, worst at 2 f0 over every point | at least 4 | 7.00, 6.03 | 5.42, 4.79 | 9.25, 7.90 | extracted summer, `signoff sim` of commit aaf454b |
| rail starts: spread, distance from the 0.5 V level | at most 5 mV each | 0.0009, 1.21 mV | 0.0011, 1.64 mV | 0.0007, 1.56 mV | extracted summer, `signoff sim` of commit aaf454b |
| 10 kHz at tt: THD, fundamentals, I/Q, power | -50 dBc, 180 to 220 mV, 1 degree, 0.72 mW | -73.1 dBc, 219.5, 219.5 mV, -0.001 degree, 0.410 mW | | | extracted summer, CI |
| 10 MHz at tt: THD, fundamentals, I/Q, power | -50 dBc, 180 to 220 mV, 1 degree, 1.44 mW | -64.4 dBc, 194.2, 195.1 mV, 0.10 degree, 1.429 mW | | | extracted summer, CI |
| pin drift over the period at 10 kHz and 10 MHz | at most 125 uV | 49.5 uV, 165.6 uV (missed) | | | extracted summer, CI |
| beta-multiplier current after a ramp | at least 1 uA | 5.04 uA | | | schematic, CI |
| model THD against the transistors at 1 MHz, worse pin | at most 3 dB at tt | 0.75 dB | | | model and extracted summer, CI of commit b658740 |

The amplifier rows were met at every corner in CI as well; the table's figures for them
come from `signoff sim` of the same netlists on the same commit. Every point of the plan
at tt, with THD, HD2, H15, H17, the fundamentals, the I/Q phase, the DC level and power,
is in `doc/plan.csv` (`make plan`), and the datasheet gives them by point.

Against the tree before the frequency plan, the 1 MHz top figures at tt moved by at most
-76.5 dBc as a phasor (H2 of Q, which fell from -68.0 to -71.9 dBc), the fundamentals by
-0.46 and -0.26 mV and the I/Q phase by -0.025 degree (`python3 -m denharm.measure
compare` of the two tt waveforms). The DC level moved from 0.40 to 0.50 V by design.

## CI time

The clean-clone `.ci/run` of commit aaf454b took 162.4 core-minutes (161.7 user, 0.7 sys)
and 38.3 minutes on 8 cores of an AMD EPYC (`lscpu`, one thread a core), while the
`make plan` runs shared the machine. That is over the 100 core-minutes the project
keeps to, and a 2-core machine at half this speed would need about 160 minutes, beyond
CI's 120. Most of the rise comes from the ladders' 576 switch and keeper transistors,
which the summer bench (30 seeds, about 100 s a seed against 59 s before) and every top
run simulate, and from the two plan ends at tt. The top bench's own solver settings took
16% off each of its runs (design notes). The clean-clone run of commit ca2f2c7, with
nothing else on the machine, took 203.4 core-minutes (202.4 user, 0.9 sys) and 38.1
minutes on the same 8 cores. Between the two runs only the summer array's HD3 bench
changed (commit a3f22db), which had failed at once in the earlier run; the rise was not
traced further. The overrun stands in `signoff/pending` as `ci_cpu`.

No release check (`signoff run --release`) was run on this tree, since the pending list
is not empty.

## Planted faults

Each fault is a patch under `tests/faults/` that signoff applies to a copy of the
project. Its first lines say that it is a deliberate test bug. The clean-clone run of
CI on commit aaf454b caught all four (the faults of `signoff/denharm.toml` 3 of 3). The
figures in the last column come from the amplifier's own checks of its patches, not
from that run.

| fault | configuration | caught by |
|---|---|---|
| the port texts of the tap_q2 and tap_q3 buses exchanged in the layout | `signoff/summer_array.toml` | LVS |
| the amplifier's Miller capacitor at three times its size (1.2 pF), which moves the loop gain that the model reads | `signoff/denharm.toml` | amp_loop_gain: 2.0 to 3.5 over the corners, against at least 4 |
| the gates of the amplifier's base input pair exchanged, so the feedback turns positive at bias code 0 | `signoff/denharm.toml` | amp_one_dc_state: the output latches at a rail, against at most 5 mV |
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
make typ          # THD, amplitude and I/Q phase of both pins at tt, 1 MHz
make typ BAND=9   # the same at another point of the plan (here 10 MHz)
make test         # unit tests, counter benches, signoff run, and the pending list
```

`make corners` repeats `make typ` at tt, ss_cold and ff_hot, `make mc SEED=7` runs the
top bench with 8 fixed mismatch seeds, and `make trim` runs the filter bench through
signoff at the three corners and writes the code that each picks into `trim/codes.sp`.
Every target that simulates the array draws it first and fails when signoff fails.
`.ci/run` installs what CI needs and calls `make test`.

| target | what it does |
|---|---|
| `make plan` | the top bench at every point and at tt, ss_cold and ff_hot (30 runs, outside CI), recorded with its misses in `doc/plan.csv` by `scripts/plan_records.py` |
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
| `make noise` | output noise of both pins at point BAND (default 1 MHz) by `.noise` on the schematic blocks, taps held in one state, at tt, ss_cold and ff_hot, and the check that the kit's resistors make noise (outside CI) |
| `make plots` | the top bench at tt and the amplifier loops at tt, ss_cold and ff_hot, then the plots in `doc/plots/` drawn by `scripts/datasheet_plots.py` |

`make flow` runs `scripts/logic_flow.sh`, which is also the `counter_flow` bench. It
takes `rtl/band_decoder.sv` and `rtl/johnson_counter.sv` through OpenROAD-flow-scripts
(`$FLOW_HOME`) on sg13g2_stdcell with a 6.25 ns clock (160 MHz, the 10 MHz point),
using the configuration and SDC in `flow/`, and writes everything under `build/flow/`.
The phases and the decoded controls get half a period to the retiming flops, and band
is a static input. The routed block is then timed in OpenSTA with RCX parasitics and the
SDC's 5% derates, once with the slow Liberty (1.08 V, 125 C) and once with the fast one
(1.32 V, -40 C). The script prints the detailed router's violation count and the worst
setup and hold slack at each corner, where recovery and removal on the reset count as
setup and hold. `signoff sim signoff/denharm.toml counter_flow --corner tt` on the logic
of this change gave 0 violations, 0.346 and 0.319 ns at slow and 1.948 and 0.088 ns at
fast, in 57 s of CPU (43.4 user, 13.5 sys).

`scripts/pin_network.py` gives the pin network's gain and phase at every point and how
far a board capacitance mismatch between the two pins moves the I/Q phase (datasheet).
