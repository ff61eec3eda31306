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
| johnson_counter | `rtl/johnson_counter.sv`, written to SPICE by `make counter` | 8 flops, majority correction on stages 0 and 4 |
| square_drivers | `netlist/square_drivers.sp` | clock buffer, 14 retiming flops, identical predrivers, drivers switching 0 to vref |
| summer_array | `netlist/summer_array.sp` | 11, 10, 8 and 4 strings of four 53 kOhm rppd units for each output |
| rc_ladder | `netlist/rc_ladder.sp` | C1 on the sum node, R2, C2, R3, C3, 4-bit cmim banks |
| output_amp | `netlist/output_amp.sp` | folded-cascode PMOS input, class-AB output, Rin = Rf = 50 kOhm, 1 kOhm to the pin |
| bias_gen | `netlist/bias_gen.sp` | weak-inversion beta multiplier with start-up, vcm divider |
| denharm | `netlist/denharm.sp` | top level |

## Results

Every figure below is from the schematic (transistors, rppd, rhigh and cmim with the
kit's models, junction areas and estimated wire loads), measured by `signoff run
signoff/denharm.toml` in a fresh clone through `.ci/run` on 2026-12-22. No layout exists
yet, so no figure is extracted, and the model is not built. The last column gives the
worst value over tt, ss_cold and ff_hot, or over the fixed mismatch seeds where the row
runs seeds.

| figure | limit | tt | worst | view | bench |
|---|---|---|---|---|---|
| THD H2 to H13, I pin | at most -50 dBc | -59.6 dBc | -59.0 dBc (ff_hot) | schematic | top |
| THD H2 to H13, Q pin | at most -50 dBc | -58.5 dBc | -57.8 dBc (ff_hot) | schematic | top |
| fundamental, I pin | 180 to 220 mV peak | 203.9 mV | 202.2 to 205.7 mV | schematic | top |
| fundamental, Q pin | 180 to 220 mV peak | 204.3 mV | 202.8 to 206.1 mV | schematic | top |
| I/Q phase error | within 1 degree | -0.11 degree | -0.25 degree (8 seeds) | schematic | top |
| HD2, I and Q pins (stretch) | at most -65 dBc | -71.5 and -64.8 dBc | Q -63.0 dBc (ss_cold) | schematic | top |
| H15 and H17, I pin (reported) | none | -61.8 and -67.3 dBc | -59.0 and -64.4 dBc | schematic | top |
| power from vdd and vref | at most 0.72 mW at tt | 0.406 mW | 0.432 mW (8 seeds) | schematic | top |
| filter -3 dB corner, I and Q, trimmed | 2.3 to 2.7 MHz | 2.465 MHz (code 7) | 2.457 to 2.532 MHz | schematic | filter |
| filter corner at the typical code (reported) | none | 2.465 MHz | 2.063 to 2.977 MHz | schematic | filter |
| amplifier phase margin into the pin load | at least 60 degrees | 105.9 degrees | 103.2 degrees (ss_cold) | schematic | amp_loop |
| amplifier loop gain at 2 MHz | none | 7.5 | 5.8 (ss_cold) | schematic | amp_loop |
| beta-multiplier current after a supply ramp | at least 1 uA | 5.04 uA | 3.89 uA (ss_cold) | schematic | startup |
| HD3 at the summer outputs | at most -50 dBc (30 seeds) | | -67.8 dBc (30 seeds) | schematic | summer |
| tap delay spread | none | | 23 to 56 ps (30 seeds) | schematic | summer |
| counter bench, failed checks | 0 | 0 | | RTL | counter |
| reset test, unknown outputs | 0 | 0 | | RTL | counter_reset |

The top bench settles for 1 us after reset and analyses the last two periods. The average
of the amplifiers' NMOS output gate moves by 0.35 mV between those periods at tt. One top
run at tt takes 5 min 14 s of CPU on one thread (`signoff sim signoff/denharm.toml top
--corner tt --samples 0` on 2026-12-22, on the 8-core x86 machine of this project). The
whole `.ci/run` took 109 core-minutes of CPU and 14 minutes on 8 cores, and 144
core-minutes and 19 minutes in a second clean run on the same machine with the same
figures.

The rows that are not met and the parts that are not built yet are in `signoff/pending`.

## Tools

The project needs these tools on the path: `signoff` (the project's sign-off), ngspice 45
with the IHP SG13G2 models under `$PDK_ROOT`, Yosys with read_slang, Icarus Verilog and
Python 3 with numpy and pytest. `signoff run` judges every row of the specification on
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
