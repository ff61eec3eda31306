# denharm datasheet

denharm is a quadrature sine source for a wearable bio-impedance chip on IHP SG13G2. It
delivers I and Q sinusoids of 200 mV peak at two pins, Q lagging I by 90 degrees, at
ten output frequencies from 10 kHz to 10 MHz chosen by a static band code (Frequency
plan). The 1 MHz point is the main one, and the tables below give it unless they name
another point. The sines are made by digital harmonic cancellation. A self-correcting
16-state Johnson counter clocked at 16 f0 gives sixteen phases 22.5 degrees apart.
Flip-flops retime seven of them for each output, and square drivers switch each tap
between ground and vref. Each output sums its taps through rppd strings whose
conductances follow 1, 0.9239, 0.7071 and 0.3827, which cancels every odd harmonic
below the 15th. A third-order RC ladder with a 4-bit trim takes H15 and H17 down (the
1 MHz ladder for 1 to 10 MHz, a scaled ladder for 10 to 500 kHz), and an inverting
two-stage class-AB amplifier drives each pin through 1 kOhm.

```
 clk 16 f0 ──► johnson_counter ─16 phases─► square_drivers ─14 taps─► summer_array ─sum_i─► rc_ladder, rc_ladder_scaled ─► output_amp ─► out_i
 rst_n ──────►  (11 flops, band                (retiming flops,          (I and Q rppd    ─sum_q─► rc_ladder, rc_ladder_scaled ─► output_amp ─► out_q
 band[3:0] ──►   decoder)  ─ bank, pair and bias controls ──────────────────────────────────────────▲ trim[3:0] ─────────────▲ vcm, bias
 vref 0.8 V ─────────────────────────────────► square_drivers, bias_gen (vcm = vref/2) ─────────────────────────────────────────┘
```

## Pins

| pin | direction | function |
|---|---|---|
| clk | input | 16 f0 (160 kHz to 160 MHz), 0 to vdd, 50% duty |
| rst_n | input | asynchronous reset, active low; the pins rest at their DC level while it is low and for the settle window after its release |
| band0 to band3 | input | point of the frequency plan, band0 the least significant bit, static, changed only while rst_n is low |
| trim0 to trim3 | input | ladder trim code, trim0 the least significant bit, static, 0 or vdd, one code for every point |
| out_i, out_q | output | sines of 200 mV peak around 1.25 vcm (0.5 V), each through 1 kOhm on chip |
| vdd | supply | 1.08 to 1.32 V |
| vref | reference | 0.8 V, the high level of the taps and the source of vcm |
| vss | ground | |

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | 0 to 85 C |
| reference vref | 0.8 V |
| clock | 16 f0, 160 kHz to 160 MHz |
| load at each pin | 20 pF, then 100 nF in series with 10 kOhm and an electrode of 1 kOhm plus 2 kOhm in parallel with 4.7 nF |

The benches run three corners:

| corner | MOS | vdd | temperature | resistors and capacitors | trim code |
|---|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical | 7 |
| ss_cold | slow | 1.08 V | 0 C | worst case | 1 |
| ff_hot | fast | 1.32 V | 85 C | best case | 14 |

## Views and runs

Every figure below names its view and its run.

- **extracted**: the summer array is the extracted layout (`make gds`, extracted by
  signoff), and every other block is its schematic. The summer array is the only
  drawn block.
- **schematic**: every block is its schematic.
- **model**: the real-number model (`model/denharm_model.sv`, `doc/model.rst`) with
  parameters taken from block benches at the same corner.
- **RTL** and **routed**: the counter's RTL in Icarus, and the counter routed by the
  stock OpenROAD flow.

"CI" is the clean-clone `.ci/run` of 2026-12-23 on commit a3a9d75, which runs
`signoff run signoff/denharm.toml` and `signoff run signoff/summer_array.toml`; the same
run of commit 551c623 gave the same figures. Figures are after trim.

## Electrical characteristics

| figure | limit | tt | ss_cold | ff_hot | view, run |
|---|---|---|---|---|---|
| fundamental at out_i, peak | 180 to 220 mV | 203.5 mV | 201.9 mV | 205.3 mV | extracted, CI |
| fundamental at out_q, peak | 180 to 220 mV | 203.7 mV | 202.3 mV | 205.5 mV | extracted, CI |
| THD H2 to H13, out_i | at most -50 dBc | -67.4 dBc | -66.4 dBc | -66.6 dBc | extracted, CI |
| THD H2 to H13, out_q | at most -50 dBc | -67.3 dBc | -66.0 dBc | -66.9 dBc | extracted, CI |
| HD2, out_i and out_q | at most -65 dBc at tt (stretch) | -68.6, -68.0 dBc | -67.1, -66.5 dBc | -68.0, -67.7 dBc | extracted, CI |
| HD3, out_i and out_q | none | -75.6, -78.8 dBc | -77.6, -77.5 dBc | -73.9, -77.2 dBc | extracted, CI |
| H15, out_i and out_q | reported | -61.7, -61.8 dBc | -64.0, -64.0 dBc | -59.0, -59.1 dBc | extracted, CI |
| H17, out_i and out_q | reported | -67.3, -67.4 dBc | -69.7, -69.8 dBc | -64.5, -64.4 dBc | extracted, CI |
| I/Q phase error | within 1 degree | -0.08 degree | -0.09 degree | -0.06 degree | extracted, CI |
| DC level at out_i and out_q | none | 399.8, 399.8 mV | 399.6, 399.7 mV | 400.5, 400.6 mV | extracted, CI |
| ladder -3 dB corner, trimmed, I and Q | 2.3 to 2.7 MHz | 2.479, 2.477 MHz | 2.546, 2.545 MHz | 2.471, 2.470 MHz | extracted, CI |
| ladder -3 dB corner at code 7 (untrimmed) | reported | 2.478 MHz | 2.074 MHz | 2.992 MHz | extracted, CI |
| amplifier phase margin into the load | at least 60 degrees | 106.4 degrees | 103.5 degrees | 111.2 degrees | extracted, CI |
| amplifier loop gain at 2 MHz | at least 4 | 7.48 | 5.72 | 10.30 | extracted, CI |
| amplifier rail starts, spread of DC end points | at most 5 mV | 0.0003 mV | 0.0005 mV | 0.0002 mV | extracted, CI |
| power from vdd and vref | at most 0.72 mW at tt | 0.380 mW | 0.262 mW | 0.644 mW | extracted, CI |
| vdd current | none | 274 uA | 199 uA | 446 uA | extracted, CI |
| vref current | none | 63 uA | 58 uA | 69 uA | extracted, CI |
| beta-multiplier current after a supply ramp | at least 1 uA | 5.04 uA | 3.89 uA | 7.86 uA | schematic, CI |
| quiescent current of one amplifier | none | 125 uA | 89 uA | 207 uA | schematic, CI |

The top bench analyses one period, 1.575 to 2.575 us, 0.55 us after the settle window
closes. Over that period the NMOS output gates drift by 0.077, 0.060 and 0.130 mV and
the pins by 12.1, 21.1 and 8.9 uV at tt, ss_cold and ff_hot (CI). A second window 62 us
later changes no harmonic H2 to H13 of either pin by more than -100.9, -95.7 and
-104.5 dBc as a phasor (`make -j3 long-run` of 2026-12-23, extracted), so the figures
are those of the running state.

The four crossings of the ranges (slow and cold at 1.32 V, fast and hot at 1.08 V,
and the passives against the transistors both ways) meet every binding row, and the
loop gain at 2 MHz is 6.1 to 9.9 there. THD is -64.3 dBc at worst (Q pin, slow,
cold and 1.32 V), where HD2 is -65.0 and -64.6 dBc, beyond the stretch limit, which
binds at tt only (`doc/crossings.rst`, `make -j3 crossings` of 2026-12-23).

## Mismatch

| figure | limit | result | view, run |
|---|---|---|---|
| I/Q phase error, 8 fixed seeds at tt | within 1 degree | -0.41 degree worst (seed 5), -0.41 to 0.08 degree | extracted, CI |
| HD3 at sum_i, 30 fixed seeds at tt | at most -50 dBc | -71.2 dBc worst (seed 22) | extracted, CI |
| HD3 at sum_q, 30 fixed seeds at tt | at most -50 dBc | -73.0 dBc worst (seed 8) | extracted, CI |
| I/Q phase error, 1000 samples at tt | none | 0.29 degree sigma, 0.98 degree worst | model, `make model-mc SEED=7` of 2026-12-23 |
| THD H2 to H13, 1000 samples at tt | none | -65.9 dBc worst | model, `make model-mc SEED=7` of 2026-12-23 |
| HD3 at the pins, 1000 samples at tt | none | -70.7 dBc worst | model, `make model-mc SEED=7` of 2026-12-23 |

The model draws the weights, tap delays, the ladders' R and C and the amplifiers'
gain, phase and HD2. Its median worst of 8 samples is 0.53 degree, against 0.41 degree
from the 8 transistor seeds.

## Model

| figure | limit | result | view, run |
|---|---|---|---|
| THD of the model against the transistors, worse pin | at most 3 dB at tt | 0.43 dB | model and extracted, CI |
| model THD, out_i and out_q | none | -67.4, -67.8 dBc at tt | model, CI |
| model THD over every trim code | none | -66.7 to -68.0 dBc (tt), -66.3 to -67.3 dBc (ss_cold), -65.9 to -67.0 dBc (ff_hot) | model, `make model-sweep` of 2026-12-23 |

The sweep took the amplifier's HD2 at ss_cold at code 2, before the trim search moved
that corner to code 1 (`doc/model.rst`).

## Trim

One code serves both ladders. Each ladder capacitor is 0.80 of its nominal value plus
0.031 per code step, so code 0 gives the highest corner and code 15 the lowest. The
code is chosen for the die's process corner at 27 C and 1.2 V and then held over
supply and temperature. `make trim` runs the filter bench at tt, ss_cold and ff_hot,
searches every code for the -3 dB corner nearest 2.5 MHz at 27 C and 1.2 V, and
writes the codes to `trim/codes.sp`:

| process | code | trimmed corner (CI, at the corner's own supply and temperature) |
|---|---|---|
| typical | 7 | 2.479 MHz |
| slow | 1 | 2.546 MHz |
| fast | 14 | 2.471 MHz |

At code 7 the corner spreads from 2.074 to 2.992 MHz over the three corners. The IP
has no means of measuring its own ladder corner, so the code must come from the die's
process corner as measured at test. THD moves by at most 1.3 dB over the whole code
range at any corner (model, `doc/plots/thd_vs_trim.png`), so the code mainly sets the
corner, and with it H15 and H17.

## Output noise

ngspice has no periodic noise analysis, and its devices are silent in transient. The
figures below are therefore an estimate from `.noise` about one state of the cycle,
with every tap held at its level through the drivers' on-resistance. Every tap is a
low-impedance source in either state, so the summer's source resistance and its noise
are the same in every state (another state gave 76.84 against 76.83 nV/sqrt(Hz) at tt).
The summer array is the schematic here, because the extracted array needs KLU and KLU
breaks `.noise`. The kit's rppd and rhigh resistors give 4kTR within 0.1% in the same
analysis, and cap_cmim is silent.

| figure | tt | ss_cold | ff_hot | view, run |
|---|---|---|---|---|
| noise density at 1 MHz, out_i and out_q | 76.8 nV/sqrt(Hz) | 70.5 nV/sqrt(Hz) | 88.4 nV/sqrt(Hz) | schematic, `make noise` of 2026-12-23 |
| noise from 1 kHz to 10 MHz | 190 uV rms | 168 uV rms | 228 uV rms | schematic, `make noise` of 2026-12-23 |
| SNR in 1 kHz around 1 MHz, against 141 mV rms | 95.3 dB | 96.1 dB | 94.1 dB | schematic, `make noise` of 2026-12-23 |
| share at 1 MHz: amplifier, vcm divider, ladder | 62, 35, 2.3% | 62, 35, 2.7% | 63, 34, 1.9% | schematic, `make noise` of 2026-12-23 |

The band of 1 kHz to 10 MHz covers a square-wave demodulator at 1 MHz with its odd
harmonics. The summer and the pin resistor each give under 0.3% of the noise power.
The estimate leaves out the noise of the switching drivers and clock jitter, and the
noise of vref and vdd, whose sources are ideal in the bench. vref noise reaches the
pins both through the taps, as amplitude noise on the carrier, and through the vcm
divider.

## Start-up and settling

The counter's `settle` output is high while `rst_n` is low and for 16 clocks after
its release. While it is high the amplifiers are muted at vcm and their class-AB
coupling capacitors are charged quickly. The table gives the time from the end of the
supply ramp until the amplifier's quiescent current stays within 10% of its final
value.

| case | tt | ss_cold | ff_hot | view, run |
|---|---|---|---|---|
| 1 us ramp, rst_n held 1.5 us after vdd reaches 1.08 V | 0.83 us | 1.63 us | 0.41 us | schematic, CI |
| 1 us ramp, rst_n released at the end of the ramp | 1.00 us | 10.4 us | 0.41 us | schematic, CI |
| 1 ms ramp, either case | settled within the ramp | settled within the ramp | settled within the ramp | schematic, CI |

With the reset rule kept, the pins carry their sines 1 us after the release, and the
top bench's figures hold from 0.55 us after that. At ss and 0 C the bias needs about
2.3 us after a fast ramp, which a reset released at the ramp's end does not wait for.

## Logic

| figure | limit | result | view, run |
|---|---|---|---|
| counter bench, failed checks (every legal shift, all 256 start states, settle window) | 0 | 0, worst join 7 clocks | RTL, CI |
| reset test, outputs unknown after reset | 0 | 0 | RTL, CI |
| router violations | 0 | 0 | routed, CI |
| setup and hold slack, slow Liberty (1.08 V, 125 C), 5% derate | at least 0 ns | 28.49 ns, 0.30 ns | routed, CI |
| setup and hold slack, fast Liberty (1.32 V, -40 C), 5% derate | at least 0 ns | 30.09 ns, 0.12 ns | routed, CI |

The flow (`make flow`, `flow/`) assumes that rst_n comes from a synchroniser on clk
and that each phase output reaches its retiming flop within half a period. The counter
takes 1170 um² of cells once hold buffers are in.

## Integration notes

- **vref.** The amplitude is proportional to vref (0.254 of it at the pin at tt), so
  vref's accuracy and noise pass straight to the output. The benches drive vref through
  1 Ohm with 100 nF at the pin, and it draws 58 to 69 uA with the tap edges on it.
- **Clock.** 16 f0, 0 to vdd, with 1 ns edges through 50 Ohm in the benches. The
  drivers buffer it and clock the counter from their own buffer, so the retiming flops
  and the counter share one edge. The output frequency is the clock divided by 16.
- **Reset.** Hold rst_n low for at least 1.5 us after vdd reaches 1.08 V. The pins
  rest at their DC level during reset and for the settle window after it (16 clocks up
  to 1 MHz, 32 at 2 MHz, 48 at 5 and 10 MHz).
- **Band.** Change band0 to band3 only while rst_n is low. The band sets the amplifier's
  bias and the class-AB gate's running point, which the settle window after the
  release re-establishes. The DC level is the same at every point, so a band change
  never steps the off-chip capacitor.
- **Trim.** Drive trim0 to trim3 statically from a register or fuses, with the code
  of the die's process corner (Trim). Both outputs share the code.
- **Load.** Each pin has 1 kOhm on chip and expects an off-chip 100 nF coupling
  capacitor. The amplifier is stable into the specified load at every corner. The
  pins' DC level is 1.25 vcm (0.5 V) at every point, and the off-chip capacitor should be charged to it
  before the measurement, since it charges through 13 kOhm (1.3 ms).
- **Supply.** vdd draws 274 uA at tt and 446 uA at ff_hot. The benches drive it
  through 0.5 Ohm.

## Plots

Drawn by `scripts/datasheet_plots.py` (`make plots`) from the runs named in each
caption, except the layout, drawn by `make picture`.

![Spectrum of both pins at tt](plots/spectrum_tt.png)

Spectrum of both pins at tt, top bench, extracted, one period from 1.575 to 2.575 us
(`make plots` of 2026-12-23, the same figures as CI).

![THD against trim code](plots/thd_vs_trim.png)

THD against trim code at tt, ss_cold and ff_hot, with each corner's code circled
(model, `make model-sweep` of 2026-12-23).

![Mismatch histograms](plots/mismatch_histograms.png)

I/Q phase error, THD and HD3 at the pins over 1000 fixed-seed mismatch samples at tt,
with the worst sample dashed (model, `make model-mc SEED=7` of 2026-12-23).

![Loop gain](plots/loop_gain.png)

Loop gain of both amplifiers into the pin load at tt, ss_cold and ff_hot, by the Tian
method (amp_loop bench, extracted, `make plots` of 2026-12-23).

![Summer array layout](summer_array.png)

The summer array, 170.4 by 449.5 um, with I and Q interleaved in a common centroid
(`make picture`).
