Design notes
============

Each entry records a design or bench failure met while building the first
transistor-level cut, its cause and the fix. Figures name the bench and corner
that produced them.

Counter
-------

Single-stage correction was too slow
  A majority vote on one stage of the 8-bit Johnson ring is the usual way to make
  it self-correcting. An exhaustive search over every one-stage rule with two extra
  taps (scripted outside the project, 256 start states each) found none that brings
  every illegal state onto the 16-state cycle in fewer than 13 clocks. We vote on two
  stages instead (bits 0 and 4, each with one more bit of the ring), which joins the
  cycle within 7 clocks. The Icarus bench checks all 256 start states against a
  limit of 8.

Icarus variable lifetime
  In the first counter testbench a loop-local ``int joined = -1`` was initialised
  once only (static lifetime), so every start state after the first was judged with
  a stale value. The bench now declares and assigns separately.

Bias generator
--------------

Starved core at low supply
  The first beta multiplier used 2u/4u PMOS mirrors, which needed 0.87 V of Vsg and
  left the NMOS of the resistor branch near triode at 1.08 V. The current moved from
  4.1 to 5.0 uA over 1.0 to 1.4 V at ss. The PMOS went to 16u/4u and the NMOS pair
  to weak inversion (8u/4u, K = 4).

Mirror error without cascodes
  The uncascoded output mirrors were 10% off (diode at 0.32 V against an output at
  0.7 V) and moved 2.4% per 100 mV even at L = 4u. NMOS cascodes on the core and on
  both outputs, biased from a quarter-current branch, fixed it.

Output amplifier and ladder
---------------------------

Loop gain too low
  The first cut (Cc 2 pF, a 10 um input pair) had a loop gain of 2.3 at 2 MHz. The
  pair was widened to 20u/0.5u and Cc reduced.

Pin HD2 at -57 dBc
  HD2 did not follow the resistors, the NMOS width, the gm balance, Cab or the fold
  current. It came from the drain-side nonlinearity of the output NMOS at
  L = 0.2 um and from the loop gain at 2 MHz. The output NMOS, its replica and the
  fold sinks moved to L = 0.5 um (-60 dBc), then Cc went from 1.5 pF to 0.8 pF with
  an 8.4 kOhm nulling resistor (loop gain 7.5 at 2 MHz, phase margin above 100
  degrees), giving -65 dBc in the amplifier's own closed-loop transient at tt. Cab
  went to 6 pF and rhigh to 2.65 MOhm to hold the coupling divider at 0.95 with a
  10 kHz corner.

Fold sinks short of current
  At L = 0.2 um and 0.18 V of Vds the fold sinks lost current to channel-length
  modulation, leaving 2.2 uA in each fold branch instead of 5 uA. The longer channel
  and a 55 kOhm cascode-bias resistor bring it to 3.3 uA at tt.

Open trim bank self-biases negative
  A trim bank whose switch is open has a floating bottom plate, which settled near
  -0.18 V, so the switch turned on at negative signal peaks and HD2 reached -74 dBc
  at code 0. A small PMOS per bank, gated by the trim bit, now ties an open bank's
  bottom plate to its top plate, and HD2 of the ladder alone is -94 dBc at every
  code.

Drivers and summer
------------------

Dummy legs switched early
  In the first driver the w3 taps were 27 ps later than w0, a skew of 46 ps. The
  dummy legs drove only their own junction capacitance, so their gate-drain charge
  reached the shared gate at another moment than that of the legs that drive
  strings. Each dummy leg now carries 8 fF of cmim and the tap wire estimate is
  1 fF a string, which brings the taps within 3 ps on each edge.

Rising taps late
  Every tap rose 19 to 28 ps later than it fell, because the output PMOS has only
  0.8 V of drive and turns on only once its gate is below about 0.33 V. A
  transistor predriver with a narrow pull-up replaced the kit inverter, and the tap
  skew went from 31 ps to 5 ps (summer bench, tt).

Benches
-------

Transient stops at clock edges
  Every transient that contains the kit's flip-flops stopped with 'timestep too
  small; trouble with node vdd', always 0.3 to 0.5 ns into a rising clock edge, at
  times from 0.2 us to a few us that moved with any change of step, clock phase or
  solver. A two-flop case (a toggle flop feeding a second flop on the same edge,
  supply through 0.5 Ohm) reproduced it within 0.3 us. That case ran for 10 us with
  the second flop on the inverted clock, or with the supply resistance at 0.5 mOhm,
  and failed later with a delay cell in the D path. The whole circuit still stopped
  with near-ideal supplies, so neither change is a cure. Options that did not cure
  it at full size were KLU, trapezoidal or backward-Euler integration, reltol 1e-4,
  vntol up to 1e-4, abstol 1e-10, itl4 100, rshunt, gmin 1e-10, a larger pivot
  threshold and 1 nF of decoupling. Holding the step at 0.25 ns let the summer bench
  and the top bench finish at tt (top: 5 min 14 s of CPU for 3.2 us, ``signoff sim
  signoff/denharm.toml top --corner tt --samples 0``). We keep the 0.25 ns limit in
  both benches, keep the records short (the top bench settles for 1 us after reset
  and analyses 2 periods, the summer bench analyses 1), and list every run that
  still stops in ``signoff/pending``. The cause lies in the simulator or the kit's
  compiled PSP model, and we have not found it. In the first full run 2 of the 30
  summer seeds still stopped, both at the reset release. With the reset moved to
  100 ns and a 1.5 us record, all 30 seeds and all 11 top runs finished in the CI run
  of 2026-12-22.

Loop-gain operating point at ss_cold
  The amp_loop bench recomputes the operating point for each of its four AC runs. At
  ss_cold the fourth one spent over 9 minutes in gmin and source stepping. The bench
  now skips gmin stepping (``gminsteps=0``) and finishes in 25 s, with the same phase
  margin. signoff notes that one of its operating points came from ngspice's
  transient fallback, so the bias point of that run is not proven settled.


Lumped summer in the filter bench
  With a lumped 3.86 kOhm source in place of ``summer_array`` the filter corner at
  ss came out 7% high (2.133 against 1.988 MHz at code 8), because the strings'
  distributed capacitance adds to C1. The filter bench uses the real array with
  every tap tied to the AC source.

Slow operating points
  The whole-circuit operating point fails plain Newton and gmin stepping and falls
  back to source stepping, up to about 56 s per trim code at ss in the filter bench
  and 27 s in the top bench. The top bench sets ``gminsteps=0`` to go straight to
  source stepping (7 s at tt).
