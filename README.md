# denharm

denharm is a quadrature 1 MHz sine source for a wearable bio-impedance chip on IHP
SG13G2. It delivers I and Q sinusoids of 200 mV peak at two pins by digital harmonic
cancellation. A self-correcting 16-state Johnson counter at 16 MHz gives sixteen
phases 22.5 degrees apart. Each output sums seven of them through rppd strings whose
counts follow cos(22.5 degrees x k), which cancels every odd harmonic below the 15th.
A trimmed third-order RC ladder removes H15 and H17, and a class-AB amplifier drives
each pin through 1 kOhm.

```
 clk 16 MHz ─► johnson_counter ─16 phases─► square_drivers ─14 taps─► summer_array ─sum_i─► rc_ladder ─► output_amp ─► out_i
 rst_n ──────►   (8 flops)                  (retiming flops,            (I and Q rppd     ─sum_q─► rc_ladder ─► output_amp ─► out_q
                                              0 / vref taps)              strings)                   ▲ trim[3:0]    ▲ vcm, bias
 vref 0.8 V ─────────────────────────────────► square_drivers, bias_gen (vcm = vref/2) ─────────────────────────────┘
```

## Blocks

| cell | file | content |
|---|---|---|
| johnson_counter | `rtl/johnson_counter.sv`, written to SPICE by `make counter` | 8 flops, majority correction on stages 0 and 4, settle timer (1 flop) |
| square_drivers | `netlist/square_drivers.sp` | clock buffer, 14 retiming flops, identical predrivers, one leg for each string, dummy width up to the w0 load |
| summer_array | `netlist/summer_array.sp` (written by `scripts/summer_netlist.py`), drawn by `scripts/summer_layout.py` | eight- and seven-unit strings of 27 kOhm rppd units, (2, 8), (0, 9), (1, 6), (2, 2) for w0 to w3, 716 units, common centroid with I and Q interleaved |
| rc_ladder | `netlist/rc_ladder.sp` | C1 on the sum node, R2, C2, R3, C3, 4-bit cmim banks |
| output_amp | `netlist/output_amp.sp` | folded-cascode PMOS input, class-AB output, settle switch across rhigh, mute switch across Rf, Rin = Rf = 50 kOhm, 1 kOhm to the pin |
| bias_gen | `netlist/bias_gen.sp` | weak-inversion beta multiplier with start-up, vcm divider |
| denharm | `netlist/denharm.sp` | top level |

The counter's `settle` output is high while `rst_n` is low and for 16 clocks (1 us)
after its release. While it is high, each amplifier's switch puts 10 kOhm across the
rhigh that biases the NMOS output gate, and a second switch shorts Rf, so the output
rests at vcm and the coupling capacitor reaches its quiescent voltage in about 0.3 us
instead of 8 us. The pins therefore carry no signal and no offset until 1 us after the
reset release. At ss and 0 C the bias needs about 2.3 us after a 1 us supply ramp, so
`rst_n` should be held at least 1 us past the end of the ramp.

## Results

The summer array is drawn, and `signoff run signoff/summer_array.toml` signs it off
(SIGNOFF PASS: DRC, LVS, extraction, HD3 of the extracted array at three corners and its
planted fault). The models configuration simulates the extracted array in every bench
that holds it. Each figure below names its view (schematic, or extracted for the summer
array with everything else schematic) and its run. Runs named "sim" are `signoff sim
signoff/denharm.toml BENCH --corner C --samples 0` on 2026-12-22, and "long run" is
`make long-run` on the same day (schematic).

| figure | limit | tt | ss_cold | ff_hot | view, run |
|---|---|---|---|---|---|
| THD H2 to H13, I pin | at most -50 dBc | -67.0 dBc | -65.9 dBc | -68.1 dBc | tt extracted summer, ss_cold and ff_hot schematic; sim |
| THD H2 to H13, Q pin | at most -50 dBc | -63.3 dBc | -61.4 dBc | -63.4 dBc | as above |
| fundamental, I and Q pins | 180 to 220 mV | 203.8, 203.9 mV | 201.4, 201.8 mV | 205.8, 205.9 mV | as above |
| I/Q phase error | within 1 degree | -0.03 degree | -0.03 degree | -0.04 degree | as above |
| HD2 at the pins (stretch, tt) | at most -65 dBc | -70.5, -64.5 dBc | -68.6, -62.2 dBc | -73.1, -65.1 dBc | as above |
| power from vdd and vref | at most 0.72 mW at tt | 0.379 mW | 0.257 mW | 0.648 mW | as above |
| HD3 at the sums, 30 seeds at tt | at most -50 dBc | -69.6 dBc worst (I, seed 2) | | | extracted, `signoff sim ... summer --samples 30` |
| odd harmonics H3 to H13 at the sums | none | -71.4 dBc worst (H5, I) | | | extracted, sim |
| HD3 of the drawn array alone | at most -50 dBc | -76.3 dBc | -75.8 dBc | -76.7 dBc | extracted, `signoff run signoff/summer_array.toml` |
| filter corner, trimmed | 2.3 to 2.7 MHz | 2.499 MHz (code 7) | 2.475 MHz (code 2) | 2.489 MHz (code 14) | schematic summer, sim |
| amplifier phase margin | at least 60 degrees | 105.8 degrees | 103.0 degrees | 110.6 degrees | schematic summer, sim |
| rail starts of the amplifier, spread | at most 5 mV | 0.0015 mV | 0.0042 mV | 0.0007 mV | schematic summer, sim |
| beta-multiplier current after a ramp | at least 1 uA | 5.04 uA | 3.89 uA | 7.86 uA | schematic, sim |
| output current settling after a 1 us ramp | none | 0.92 us | 1.63 us | 0.45 us | schematic, sim |
| counter bench, reset test | 0 failures, 0 unknown outputs | 0, 0 | | | RTL, `make counter-bench counter-reset` |

The top bench analyses 2.7 to 4.7 us, 0.55 us after the settle window closes. The long
run shows that this window is not yet settled: between it and a window 82 us later the
NMOS gate averages moved by -6.3 mV (I) and +3.9 mV (Q), and the pin harmonics H2 to H7
moved by 2.4 to 23 dB, against the 1 dB that the window should hold. The later window
gives HD2 of -67.9 dBc (I) and -67.5 dBc (Q). `doc/design_notes.rst` has the record and
its cause, and `signoff/pending` lists it. The crossings are in `doc/crossings.rst`, and
the review findings with their fixes in `doc/design_review.rst`.

The clean-clone `.ci/run` of 2026-12-22 on this tree (extracted summer array, every other
block schematic) met every binding row at every corner and seed, with worst figures of
-61.5 dBc THD (Q, ss_cold), 205.7 mV fundamental, -0.37 degree I/Q error (8 seeds),
2.477 to 2.546 MHz trimmed filter corner, 103.1 degrees phase margin, 3.89 uA bias and
0.379 mW at tt. The exception is the summer HD3 rows. There, 3 of 30 seeds stopped with
'timestep too small' at the reset release, and the other 27 were at or below
-71.7 dBc, so those two rows stand in `signoff/pending` and the verdict is SIGNOFF OPEN.
`signoff/summer_array.toml` gives SIGNOFF PASS in the same run. The run took 200
core-minutes of CPU and 26.6 minutes on 8 cores, above the 180 core-minutes that keep CI
within its time on a 2-core machine. The 30 summer seeds
on the extracted array (about 3.2 minutes each) and the 11 top runs (about 8 minutes
each) take most of it.

The rows that are not met and the parts that are not built yet are in `signoff/pending`.

## Tools

The project needs these tools on the path: `signoff` (the project's sign-off), ngspice 45
with the IHP SG13G2 models under `$PDK_ROOT`, Yosys with read_slang, Icarus Verilog and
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
top bench with 8 fixed mismatch seeds, and `make trim` searches the trim codes again and
rewrites `trim/codes.sp`. `.ci/run` installs what CI needs and calls `make test`.

| target | what it does |
|---|---|
| `make summer-netlist` | writes `netlist/summer_array.sp` from the weight table |
| `make gds` | draws `build/gds/summer_array.gds` |
| `make layout` | draws the array and runs its DRC and LVS through signoff |
| `make pex` | the summer bench at tt on the extracted array |
| `make picture` | redraws `doc/summer_array.png` |
| `make -j5 crossings` | each block's shortest bench at the four crossings (outside CI) |
| `make long-run` | the top bench at tt run on to a window 42 us later (outside CI, about 90 minutes) |
