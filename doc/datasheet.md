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
| ss_cold | slow | 1.08 V | 0 C | worst case | 2 |
| ff_hot | fast | 1.32 V | 85 C | best case | 13 |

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

"CI" is the clean-clone `.ci/run` of 2026-12-24 on commit aaf454b, which runs
`signoff run signoff/denharm.toml` and `signoff run signoff/summer_array.toml`. Figures
are after trim. The amplifier figures come from `signoff sim` of the same netlists.

## Electrical characteristics at 1 MHz

| figure | limit | tt | ss_cold | ff_hot | view, run |
|---|---|---|---|---|---|
| fundamental at out_i, out_q, peak | 180 to 220 mV | 203.0, 203.5 mV | 201.1, 201.8 mV | 205.5, 205.7 mV | extracted, CI |
| THD H2 to H13, worse pin | at most -50 dBc | -69.3 dBc | -68.4 dBc | -67.7 dBc | extracted, CI |
| HD2, out_i and out_q | at most -65 dBc at tt (stretch) | -71.7, -71.9 dBc | | | extracted, CI |
| H15, out_i | reported | -63.1 dBc | | | extracted, CI |
| H17, out_i | reported | -69.6 dBc | | | extracted, CI |
| I/Q phase error | within 1 degree | -0.10 degree | -0.13 degree | -0.05 degree | extracted, CI |
| DC level at out_i | none | 499.8 mV | | | extracted, CI |
| ladder -3 dB corner, trimmed, I | 2.3 to 2.7 MHz | 2.642 MHz | not measured | 2.615 MHz | extracted, CI |
| amplifier phase margin into the load | at least 60 degrees | 84.5 degrees | 82.3 degrees | 87.8 degrees | extracted, `signoff sim` |
| amplifier loop gain at 2 MHz | at least 4 | 7.00 | 5.42 | 9.25 | extracted, `signoff sim` |
| amplifier rail starts, spread of DC end points | at most 5 mV | 0.0009 mV | 0.0011 mV | 0.0007 mV | extracted, `signoff sim` |
| power from vdd and vref | at most 0.72 mW at tt | 0.436 mW | 0.303 mW | 0.723 mW | extracted, CI |
| beta-multiplier current after a supply ramp | at least 1 uA | 5.04 uA | | | schematic, `signoff sim` |

The top bench analyses one period, 1.575 to 2.575 us, 0.55 us after the settle window
closes. Over that period the pins drift by 72.6, 60.5 and 58.5 uV at tt, ss_cold and
ff_hot (CI). The long runs that showed this window settled were made on the design
before the frequency plan and have not been repeated for the new ladders and amplifier.
The filter bench's operating point at ss_cold needs ngspice's transient fallback with
this amplifier, so no ladder corner is given there (`signoff/pending`).

## Frequency plan

The host selects a point with band0 to band3 while rst_n is low and supplies the clock
at 16 f0. Codes 10 to 15 run as the 1 MHz point.

| band | f0 | clk | ladder and banks | feedback gain against 1 MHz | bias code | settle window |
|---|---|---|---|---|---|---|
| 0 | 10 kHz | 160 kHz | scaled, every bank | scaled pair | 0 | 16 clocks |
| 1 | 20 kHz | 320 kHz | scaled | scaled pair | 0 | 16 clocks |
| 2 | 50 kHz | 800 kHz | scaled | scaled pair | 0 | 16 clocks |
| 3 | 100 kHz | 1.6 MHz | scaled | scaled pair | 0 | 16 clocks |
| 4 | 200 kHz | 3.2 MHz | scaled | scaled pair | 0 | 16 clocks |
| 5 | 500 kHz | 8 MHz | scaled, base bank | scaled pair | 0 | 16 clocks |
| 6 | 1 MHz | 16 MHz | 1 MHz, every bank | x1 | 0 | 16 clocks |
| 7 | 2 MHz | 32 MHz | 1 MHz | x1.02 | 1 | 32 clocks |
| 8 | 5 MHz | 80 MHz | 1 MHz | x1.15 | 2 | 48 clocks |
| 9 | 10 MHz | 160 MHz | 1 MHz, base bank | x1.52 | 3 | 48 clocks |

The output DC level is 1.25 vcm (0.5 V) at every point, held by the mute through the
settle window, so a band change never steps the off-chip 100 nF. The top bench at every
point at tt (extracted summer, schematic blocks, `make plan` of 2026-12-24 on commit
aaf454b, `doc/plan.csv`):

| f0 | THD, I and Q | HD2, I and Q | H15, I | fundamental, I and Q | I/Q error | power |
|---|---|---|---|---|---|---|
| 10 kHz | -73.1, -73.1 dBc | -77.2, -77.2 dBc | -45.1 dBc | 219.5, 219.5 mV | -0.001 degree | 0.410 mW |
| 20 kHz | -73.0, -73.3 dBc | -77.5, -78.0 dBc | -45.0 dBc | 218.6, 218.6 mV | -0.001 degree | 0.410 mW |
| 50 kHz | -72.3, -70.4 dBc | -76.8, -74.0 dBc | -45.0 dBc | 217.5, 217.5 mV | -0.010 degree | 0.411 mW |
| 100 kHz | -73.9, -70.8 dBc | -80.5, -75.0 dBc | -45.5 dBc | 217.2, 217.1 mV | -0.010 degree | 0.413 mW |
| 200 kHz | -74.8, -73.6 dBc | -86.3, -82.0 dBc | -48.5 dBc | 217.0, 217.0 mV | -0.010 degree | 0.415 mW |
| 500 kHz | -75.1, -71.2 dBc | -82.7, -72.9 dBc | -64.1 dBc | 216.4, 216.5 mV | -0.061 degree | 0.421 mW |
| 1 MHz | -69.3, -70.3 dBc | -71.7, -71.9 dBc | -63.1 dBc | 203.0, 203.5 mV | -0.102 degree | 0.436 mW |
| 2 MHz | -69.9, -72.0 dBc | -74.3, -75.2 dBc | -71.9 dBc | 200.4, 200.9 mV | -0.047 degree | 0.527 mW |
| 5 MHz | -67.2, -70.4 dBc | -72.0, -72.4 dBc | -85.2 dBc | 194.2, 194.9 mV | 0.024 degree | 0.769 mW |
| 10 MHz | -64.4, -67.5 dBc | -69.5, -72.1 dBc | -93.4 dBc | 194.2, 195.1 mV | 0.105 degree | 1.429 mW |

Every point meets THD, the fundamental, the I/Q phase and its power limit (0.72 mW up
to 1 MHz, 1.44 mW at 2 to 10 MHz) at tt. The fundamental at 10 kHz lies 0.5 mV inside
its 220 mV limit. H15 at 10 to 200 kHz is near -45 dBc, because the scaled ladder runs
at trim code 7, searched against the first-cut amplifier, which puts those points off
their corner (Trim). Power includes the logic at its own clock. `doc/plan.csv` also
holds the DC level of each point (499.6 to 499.8 mV) and the drift of the pins over the
analysed period, which is 166 uV at 10 MHz against the 125 uV of its row. At ss_cold
the points from 10 kHz to 1 MHz ran and met every target (THD -62.4 dBc at worst,
fundamentals 201.1 to 217.6 mV, I/Q within 0.14 degree). At ff_hot the 10 kHz point
fails, with THD above -50 dBc and both fundamentals above 220 mV. The ss_cold runs at 2
to 10 MHz and the other ff_hot runs have not been made (`signoff/pending`).

A mismatch of the two pins' board capacitance moves the I/Q phase through the 1 kOhm
and 20 pF pin network, whose corner is at 8 MHz (`python3 scripts/pin_network.py`):

| f0 | gain of the pin network | its phase | I/Q shift per pF of mismatch |
|---|---|---|---|
| 10 kHz | 0.926 | -0.42 degree | 0.003 degree |
| 100 kHz | 0.917 | -0.81 degree | 0.033 degree |
| 500 kHz | 0.915 | -3.33 degree | 0.16 degree |
| 1 MHz | 0.911 | -6.59 degree | 0.33 degree |
| 2 MHz | 0.893 | -13.0 degree | 0.63 degree |
| 5 MHz | 0.794 | -29.9 degree | 1.22 degree |
| 10 MHz | 0.601 | -49.0 degree | 1.38 degree |

At 5 and 10 MHz a mismatch of 0.7 pF alone uses the whole 1 degree, so the two pins'
board wiring must be matched there.

The noise estimate at 10 kHz has not been made. Its `.noise` operating point at ss_cold
ran for 12 minutes without an answer and was stopped (`signoff/pending`).

## Mismatch

| figure | limit | result | view, run |
|---|---|---|---|
| I/Q phase error at 1 MHz, 8 fixed seeds at tt | within 1 degree | -0.60 degree worst (seed 1), -0.60 to 0.12 degree | extracted, CI |
| HD3 at sum_i and sum_q, 30 fixed seeds at tt | at most -50 dBc | -71.9 dBc worst at sum_i (seed 22), -71.9 dBc at sum_q (seed 8) | extracted, CI of commit b658740 |

The model's mismatch records (`doc/model.rst`, `make model-mc`) were made before the
frequency plan and have not been made again, and its run at 10 MHz is not built.

## Model

| figure | limit | result | view, run |
|---|---|---|---|
| THD of the model against the transistors at 1 MHz, worse pin | at most 3 dB at tt | 0.75 dB (model -69.9 and -71.1 dBc) | model and extracted, CI of commit b658740 |

The model runs the 1 MHz point. Its sweep over every trim code and its mismatch
histograms (`doc/model.rst`, the plots) are records of the design before the frequency
plan.

## Trim

One code serves both ladders and every point. Every bank of both ladders is a fixed part
plus trim units of 1, 2, 4 and 8 steps, one step being 0.031 of what the bank adds to
its node, so one code scales every point alike. The code is chosen for the die's
process corner at 27 C and 1.2 V and then held over supply and temperature.
`trim/codes.sp` holds 7, 2 and 13 for the typical, slow and fast corners, which the
filter bench picked against the first-cut amplifier, where the worst corner error over
every point was 1.7, 3.5 and 2.7% at tt, ss_cold and ff_hot. With the amplifier of this
release the same ladders spread further, and the filter bench picks code 5 at tt (worst
13.5%, 1 MHz at 2.642 MHz) and 12 at ff_hot (worst 16.8%, 1 MHz at 2.615 MHz), and none
at ss_cold, where its operating point needs ngspice's fallback (CI). The banks must be
sized again against this amplifier, and `signoff/pending` lists the filter rows until
then. The IP has no means of measuring its own ladder corner, so the code must come from
the die's process corner as measured at test.

## Output noise

The noise of this release has not been estimated. The figures made before the frequency
plan do not hold for the present amplifier and ladders, which are noisier.

ngspice has no periodic noise analysis, and its devices are silent in transient. The
figures below are therefore an estimate from `.noise` about one state of the cycle,
with every tap held at its level through the drivers' on-resistance. Every tap is a
low-impedance source in either state, so the summer's source resistance and its noise
are the same in every state (another state gave 76.84 against 76.83 nV/sqrt(Hz) at tt).
The summer array is the schematic here, because the extracted array needs KLU and KLU
breaks `.noise`. The kit's rppd and rhigh resistors give 4kTR within 0.1% in the same
analysis, and cap_cmim is silent.

The band of 1 kHz to 10 MHz covers a square-wave demodulator at 1 MHz with its odd
harmonics. The summer and the pin resistor each give under 0.3% of the noise power.
The estimate leaves out the noise of the switching drivers and clock jitter, and the
noise of vref and vdd, whose sources are ideal in the bench. vref noise reaches the
pins both through the taps, as amplitude noise on the carrier, and through the vcm
divider.

## Start-up and settling

The counter's `settle` output is high while `rst_n` is low and for the settle window
after its release (16 clocks up to 1 MHz, 32 at 2 MHz, 48 at 5 and 10 MHz). While it is
high the amplifiers are muted at their DC level and their class-AB coupling capacitors
are charged quickly. The startup bench (1 MHz point, schematic, `signoff sim startup` at
tt on commit aaf454b) gives the time from the end of a 1 us supply ramp until the
amplifier's quiescent current stays within 10% of its final value: 1.16 us with rst_n
held 1.5 us after vdd reaches 1.08 V, and 5.46 us with rst_n released at the end of the
ramp. Hold the reset as the integration notes say. After a 1 ms ramp the current has
settled within the ramp.

## Logic

| figure | limit | result | view, run |
|---|---|---|---|
| counter bench, failed checks (every legal shift, all 256 start states, the decoder at all 16 band codes, every window) | 0 | 0, worst join 7 clocks | RTL, CI |
| reset test, outputs unknown after reset, six band codes | 0 | 0 | RTL, CI |
| router violations at 160 MHz | 0 | 0 | routed, `signoff sim counter_flow` |
| setup and hold slack, slow Liberty (1.08 V, 125 C), 5% derate | at least 0 ns | 0.346 ns, 0.319 ns | routed, `signoff sim counter_flow` |
| setup and hold slack, fast Liberty (1.32 V, -40 C), 5% derate | at least 0 ns | 1.948 ns, 0.088 ns | routed, `signoff sim counter_flow` |

The flow (`make flow`, `flow/`) clocks the logic at 160 MHz, the 10 MHz point. It assumes
that rst_n comes from a synchroniser on clk and that each phase and decoded output
reaches its retiming flop or switch within half a period. band is a static input. The
flow adds hold delay cells to the outputs, which the SPICE netlist from Yosys does not
carry, so in the transistor benches the phases switch about 0.3 ns after the edge.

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
- **Supply.** vdd draws 322 uA at tt and 1 MHz, and 1.12 mA at 10 MHz (top bench, CI). The
  benches drive it through 0.5 Ohm.

## Plots

Drawn by `scripts/datasheet_plots.py` (`make plots`) from the runs named in each
caption, except the layout, drawn by `make picture`. The four curves are of the 1 MHz
design before the frequency plan and have not been drawn again.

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
