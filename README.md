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
planted fault). Every bench that holds the array simulates the extracted one, and every
other block is schematic. Unless a row says otherwise, the figures come from the
clean-clone `.ci/run` of 2026-12-23 (`signoff run signoff/denharm.toml`).

| figure | limit | tt | ss_cold | ff_hot | view, run |
|---|---|---|---|---|---|
| THD H2 to H13, I pin | at most -50 dBc | -67.4 dBc | -66.4 dBc | -66.6 dBc | extracted summer, CI |
| THD H2 to H13, Q pin | at most -50 dBc | -67.4 dBc | -66.0 dBc | -66.9 dBc | extracted summer, CI |
| fundamental, I and Q pins | 180 to 220 mV | 203.5, 203.7 mV | 200.9, 201.3 mV | 205.3, 205.5 mV | extracted summer, CI |
| I/Q phase error | within 1 degree | -0.08 degree | -0.09 degree | -0.06 degree | extracted summer, CI |
| I/Q phase error, 8 seeds at tt | within 1 degree | -0.41 degree worst (seed 5) | | | extracted summer, CI |
| HD2 at the pins (stretch at tt) | at most -65 dBc | -68.6, -68.0 dBc | -67.1, -66.5 dBc | -67.9, -67.7 dBc | extracted summer, CI |
| power from vdd and vref | at most 0.72 mW at tt | 0.379 mW | 0.262 mW | 0.644 mW | extracted summer, CI |
| HD3 at the sums, 30 seeds at tt | at most -50 dBc | -71.3 dBc worst (I, seed 18) | | | extracted, CI |
| odd harmonics H3 to H13 at the sums | none | -71.4 dBc worst (H5, I) | | | extracted, `signoff sim signoff/denharm.toml summer --corner tt --samples 0` of 2026-12-23 |
| HD3 of the drawn array alone | at most -50 dBc | -76.3 dBc | -75.8 dBc | -76.7 dBc | extracted, `signoff run signoff/summer_array.toml` |
| filter corner, trimmed | 2.3 to 2.7 MHz | 2.479 MHz (code 7) | 2.546 MHz (code 1) | 2.471 MHz (code 14) | extracted summer, CI |
| amplifier phase margin | at least 60 degrees | 106.4 degrees | 103.6 degrees | 111.2 degrees | extracted summer, CI |
| rail starts of the amplifier, spread | at most 5 mV | 0.0003 mV | 0.0005 mV | 0.0002 mV | extracted summer, CI |
| beta-multiplier current after a ramp | at least 1 uA | 5.04 uA | 3.89 uA | 7.86 uA | schematic, CI |
| output current settling after a 1 us ramp | none (aim 5 us) | 1.0 us | 10.4 us | 0.41 us | schematic, CI |
| counter bench, reset test | 0 failures, 0 unknown outputs | 0, 0 | | | RTL, CI |

The top bench analyses 1.575 to 3.575 us, 0.55 us after the settle window closes. The
long run (`make long-run`, tt, extracted summer, 2026-12-23) compared that window with
one 42 us later. Every harmonic H2 to H7 of the I pin agrees within 0.43 dB, and of the
Q pin within 0.85 dB, except H6 of Q (-105.5 against -106.9 dBc). The drift behind it
is in the tissue model, whose 4.7 nF keeps an offset from the start of the swing and
moves the Q pin by 72 uV with 8.1 us, so `signoff/pending` keeps the item after three
attempts.
The settling after a 1 us ramp misses its 5 us aim at ss_cold, because the settle window
closes before the bias is up. The crossings are in `doc/crossings.rst`, the failures met
on the way in `doc/design_notes.rst`, and the review findings with their fixes in
`doc/design_review.rst`.

The clean-clone `.ci/run` of 2026-12-23 on commit 6837313, with an empty HOME, exited 0.
It gave SIGNOFF OPEN for denharm, where only the rows and parts of `signoff/pending`
fail, and SIGNOFF PASS for summer_array. Every binding row was met at every corner and
seed. On an otherwise idle machine it took 126.4 core-minutes of CPU and 17.2 minutes on
8 cores, against 180 core-minutes and 30 minutes. The 11 top runs took 60 minutes and the
30 summer seeds 60 minutes (summed run times). Two earlier runs with the same figures,
on commits 2d0977c and 230bf82 while the long run shared the machine, took 131.6 and
146.0 core-minutes and 22.6 and 22.4 minutes.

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
| `make long-run` | the top bench at tt run on to a window 42 us later (outside CI, about 70 minutes) |
