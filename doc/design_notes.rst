Design notes
============

Each entry records a design or bench failure, its cause and the fix. Figures
name the bench, corner and view (schematic or extracted) that produced them.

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

Settle timer as a submodule
  A first settle timer was a 6-bit count in a module of its own. Yosys names the
  nets of a flattened submodule with a dot (``timer.count [5]``), which the SPICE
  writer in ``scripts/counter_netlist.py`` passes through, so the deck broke. The
  timer now sits in the counter module and flags the ring's first return to its
  reset state (one flop), which gives the 16-clock window with fewer cells on the
  clock. The band decoder later came back as a module of its own, and the writer
  now replaces every character of a net name that SPICE does not take.

Reset test without a first edge
  With the testbench's ``rst_n`` declared as 0, Icarus sees no falling edge, so the
  timer's flops stayed unknown and ``settle`` read x at the first check. The bench
  starts ``rst_n`` high and asserts it in mid-period.

Icarus variable lifetime
  In the first counter testbench a loop-local ``int joined = -1`` was initialised
  once only (static lifetime), so every start state after the first was judged with
  a stale value. The bench now declares and assigns separately.

Stock power grid on a small core
  The first flow run sized the core by utilisation (30%), which gave a core 44 um
  wide. The floorplan stopped in the platform's ``pdn.tcl`` with PDN-0185
  (insufficient width for the TopMetal1 straps, which take 40 um at an offset of
  13.6 um). We keep the stock grid and fix the die at 100 by 100 um with a 65 um
  core in ``flow/config.mk``.

Decoder outputs floating in the SPICE subcircuit
  rf_sel1 and rf_sel4 are the same functions as fast_c2 and bias_seg2 (points 6 and
  9), so Yosys wrote them as ``assign`` aliases of those outputs. The SPICE writer
  reads only cell instances, so the two ports had no driver. In the top bench at tt
  rf_sel1 sat at 0.48 V, the 1 MHz feedback resistor was half connected and both
  pins clipped (fundamental 668 mV). Synthesis now gives every output its own
  sg13g2_buf_1 (``insbuf`` on the output ports), and the writer fails when an
  output has no driver, a net has two, or the synthesised ports differ from the
  subcircuit's.

Router time at 160 MHz
  With the decoder the block has 44 pins. The placer packed them two tracks apart
  (0.84 um) on the die edge, and the clock net's non-default rule had no room beside
  its pin, so five spacing errors on Metal3 and Metal4 beside clk kept detailed
  routing busy for 83 s (147 s of CPU for the flow). With ``PLACE_PINS_ARGS =
  -min_distance 4`` the route is clean and the flow takes about 57 s.

Static band and unconstrained outputs
  A false path from every band input left rf_sel, bias_seg, fast_c and slow_c with
  no timed path, and ``check_setup`` in ``flow/sta.tcl`` stopped the timing on 16
  unconstrained endpoints. Paths from band into the flops and all of its hold paths
  are now false, since band only changes while rst_n holds the flops. Its decode to
  the outputs is timed inside the same half-period budget as settle.

Iverilog rules without the decoder
  After the decoder moved to its own file, the counter bench and the reset test no
  longer compiled. Both rules now list ``rtl/band_decoder.sv``.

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

Start-up branch not needed in simulation
  While the planted faults were chosen, the start-up branch was taken out of the bias
  (MS3 removed, and in a second try MS2's gate moved to pbias). The startup bench
  still met bias_startup at tt, ss_cold and ff_hot, with the same currents. A deck
  outside the project (the cell at ss_cold, supply at 1.08 V, the core started at
  zero current by ``.ic``) gave 0.15 uA after 10 us and the full 3.91 uA after 100
  us without MS3, against 3.91 uA at 10 us with it. The zero-current state is
  therefore not stable in the kit's models, and leakage alone starts the core in
  tens of microseconds. The start-up branch sets how fast it starts, but no bench
  shows that it is needed, so no planted fault is aimed at it.

Output amplifier and ladder
---------------------------

Settle path of 100 kOhm too slow
  The first settle switch put 100 kOhm of rhigh across the 2.65 MOhm rhigh and still
  took 61 us to settle at tt. With the loop closed, gp moves against gn, so Cab
  settles with 2 R Cab rather than R Cab, and the replica node adds about 15 kOhm.
  The coupling network's own time constant is therefore about 33 us at tt (not 16 us)
  and up to 62 us at ss_cold and 1.32 V. The switch is now a 2u/0.13u NMOS in series
  with 10 kOhm of rppd, which settles with 0.22 to 0.39 us over the corners, and the
  output current settles within 0.92 us of a 1 us ramp at tt (1.63 us at ss_cold).
  Off, it leaves HD2 and HD3 of one amplifier unchanged and leaks 1.4 pA at ff_hot.

Settle window shorter than the bias start-up
  With the 16-clock window, the startup bench (settle falling 1 us after a 1 us ramp)
  gives 10.4 us of output-current settling at ss_cold and 15.3 us at ss, 0 C and
  1.32 V, against the 5 us aim. The beta multiplier is not up when the switch opens,
  so Cab settles through rhigh afterwards. With settle falling 2 us after the ramp,
  the same decks settle in 1.62 and 1.26 us (copies of the run folders with the
  ``window`` parameter changed). We kept the short window, because every top run pays
  for a longer one, and the README asks for the reset to be held 1 us past the ramp.

  The integration rule now holds rst_n for at least 1.5 us after the supply is within
  range. We take that instant as the supply source crossing 1.08 V, the bottom of the
  specified range, because a supply monitor can release the reset that early. At
  ss_cold it is the ramp's end, and on the 1 ms ramp it comes before the end. The
  startup bench keeps the case above and adds a held copy per ramp, whose settle input
  falls 1.5 us plus the 1 us window after that crossing. The held settling is counted
  from the ramp's end like the first case and printed as ``amp_settle_1us_held_us`` and
  ``amp_settle_1ms_held_us``. The runs of 2026-12-23 (``signoff sim
  signoff/denharm.toml startup --corner X --samples 0``, and ``build/crossings.toml``
  for the crossings) gave these output-current settling times, in us:

  .. list-table::
     :header-rows: 1

     * - corner
       - 1 us ramp, released at its end
       - 1 us ramp, held
       - 1 ms ramp, released at its end
       - 1 ms ramp, held
     * - tt
       - 1.00
       - 0.83
       - 0
       - 0
     * - ss_cold
       - 10.43
       - 1.63
       - 0
       - 0
     * - ff_hot
       - 0.41
       - 0.41
       - 0
       - 0
     * - ss_cold_high_supply
       - 15.35
       - 1.29
       - 0
       - 0
     * - ff_hot_low_supply
       - 0.26
       - 0.26
       - 0
       - 0
     * - ss_fast_passives
       - 1.53
       - 1.72
       - 0
       - 0
     * - ff_slow_passives
       - 0.72
       - 0.72
       - 0
       - 0

  The held case meets the 5 us aim everywhere. The two held copies double the bench's
  cost, from 3.2 to 3.4 s of transient analysis per corner to 6.6 to 6.9 s (``rusage
  all`` in a copy of the deck), and from 4.5 to 4.8 s of CPU per ``signoff sim`` to 7.9
  to 8.2 s. The 0.5 us step limit sets nearly all of the 2800 to 2950 time points, and
  the copies share them. The shared steps moved the first case at ss_cold from 10.41
  to 10.43 us and its peak after the 1 us ramp from 155.5 to 156.1 uA, and left tt and
  ff_hot unchanged to the printed digits.

False operating point at ss_cold and 1.32 V
  Without nodesets, source stepping failed from a cold start there, and ngspice's
  transient fallback returned a point with pbias at 1.85 V, above the supply, where
  amplifier I read 120.6 degrees of phase margin against 105.7 for Q. It is not a
  second state of the circuit: started from that point the circuit returns to the
  normal one within 300 us, and the rail-start deck shows one state at every corner
  and crossing. Source stepping passes through the beta multiplier's zero-current
  state, so the loop bench sets nodesets on the bias core (nbias, pbias, vcasc) in
  place of the earlier amplifier nodesets. Re-enabling gmin stepping ran for over
  20 minutes at ss_cold, and rshunt would add a conductance at every node.

Cab charged the wrong way
  At ss_cold, a start with both output gates at vdd held the output near 0.13 V for
  about 20 us with both output devices on, until rhigh relaxed Cab. It recovers, and
  the settle switch clears it at power-up.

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
  transistor predriver with a narrow pull-up replaced the kit inverter, and the
  difference between a tap's rising and falling delay went from 19 to 28 ps down to
  5 ps (summer bench, tt). The bench's ``tap_skew_ps``, the spread of every tap edge
  from the clock, rising and falling together, is 31 ps at tt, since the w3 taps stay
  about 25 ps later than w0.

Quantised weights left H5 at -61 dBc
  The first weight set (11, 10, 8 and 4 strings of four 53 kOhm units) gave HD3 of
  -68 dBc at the sum node but H5 and H7 of -51.6 and -52.0 dBc, and the ladder
  takes only 9 and 14 dB more off them than off the fundamental. H5 reached
  -60.9 dBc at the I pin and held THD at -58.5 dBc at tt. The weights now use
  strings of eight and seven 27 kOhm units, (2, 8), (0, 9), (1, 6) and (2, 2) long
  and short strings for w0 to w3 (ratios 1, 0.9231, 0.7051, 0.3846), and each string
  has its own driver leg sized to its conductance. On the schematic at tt the summer
  bench gives HD3 of -77.4 and -75.9 dBc and H5 of -71.6 and -72.0 dBc at the two
  sums, and every odd harmonic up to H13 is at or below -71.6 dBc. The top bench
  gives H5 of -74.1 (I) and -75.7 dBc (Q) at the pins.

Summer layout
-------------

Sums coupled to each other and to the taps
  The first drawn array had 121 fF between sum_i and sum_q and 24 to 30 fF from each
  sum to the taps, through neighbouring tracks and buses. Grounded shields between the
  two sums and between sums and taps brought every such coupling to 3.4 fF or less.

Tap wiring skewed the taps
  Each tap track carried 140 to 300 fF, which gave 47 ps of tap skew on the extracted
  array against 2.7 ps on the schematic. Tracks now end at their last stub and the
  buses sit on a 2 um pitch, which gives 95 to 166 fF and 28 ps (summer bench, tt,
  extracted). The w3 taps are still 15 to 25 ps late. Matching them is left to the
  drivers.

Layout checks that could not fail
  KLayout exits with status 0 on a ``SystemExit`` that carries a message, so the
  script's own checks of the weight table and the centroids passed whatever they
  found. The script now prints to stderr and exits with status 1.

Exact centroids against strict I/Q alternation
  With every tap's conductance-weighted centroid at the array centre, the parity of
  the positions in a row makes strict alternation of I and Q strings impossible. Each
  outer row therefore swaps two strings near its centre.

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
  signoff/denharm.toml top --corner tt --samples 0``). We kept the 0.25 ns limit in
  every bench with the flops (now only at the clock edges, see "CI over its CPU
  budget"), keep the records short (the top bench now analyses the
  2 periods after the settle window, 1.575 to 3.575 us, in 6 min of CPU at tt, and the
  summer bench analyses 1), and list every run that still stops in
  ``signoff/pending``. How one such step ends a run is in "Seeds that stopped at the
  reset release". In the first full run 2 of the 30 summer seeds still stopped, both
  at the reset release. With the reset moved to 100 ns and a 1.5 us record, all 30
  seeds and all 11 top runs finished in the CI run of 2026-12-22.

Top window not settled after the settle switch
  The first long run compared the top window (then 2.7 to 4.7 us) with a window 82 us
  later, at tt with the schematic summer. HD2 moved from -70.5 to -67.9 dBc (I) and
  from -64.6 to -67.5 dBc (Q), and H2 to H7 by up to 23 dB, against 1 dB. The phasor
  that each harmonic gained or lost fell off as 1/n, the leakage of a slow drift.
  Shorter runs found two causes, and the first explanation (gp averaging to another
  voltage while the switch is on) was wrong:

  - While xss is on, Cab follows gp's 1 MHz swing with 0.3 us, and when xss opens it
    keeps the value of that instant. In an amplifier-only deck at tt (ideal 1 MHz
    inputs through 1 kOhm, the top's pin loads, settle falling at 2.15 us) gn then sat
    +6.1 mV (I) and -4.0 mV (Q) from its running voltage and drifted back with about
    40 us. The error depends on the phase at release, which is why I and Q moved in
    opposite directions.
  - In reset the pins sat 237 mV above vcm. The top bench starts the 100 nF load
    capacitors at vcm, which leaves those 237 mV across the rest of the load at the
    operating point, so the 4.7 nF of the tissue model started at 36 mV. It discharged
    with 8 us after release, and its current through the 1 kOhm series resistor moved
    both pins by 2 mV (I from 401.7 to 399.7 mV over the long run).

  xmute now shorts Rf while settle is high, so the output rests at vcm in reset and gp
  carries no swing while Cab settles. In the same deck, with settle falling at 1.15 us,
  the error 1 us after release fell to +0.8 mV (I) and -0.02 mV (Q). A larger switch
  resistance was tried first and did not help, because 30 kOhm still made gn jump by
  +3.8 and -1.8 mV when it opened. rhigh went from 2.65 MOhm to 530 kOhm, so what is
  left decays with 8 us instead of 40 us (+0.5 and -0.07 mV 1 us after release). The top
  bench at tt gave the same harmonics within 0.5 dB with either rhigh, and the phase
  margin stayed at 100.5 to 115.3 degrees over the corners and crossings. The settle
  window went from 32 to 16 clocks, since the amplifier no longer has to settle with the
  signal on, and the top window moved to 0.55 us after it.

  The second long run compared the top window (1.7 to 3.7 us) with one ending 42 us
  later, 5.2 of the 8 us time constants, at tt with the extracted summer::

      make long-run    # signoff sim build/long_run.toml top_long --corner tt --samples 0

  H2 to H7 of the I pin agree within 0.3 dB, and H2 to H5 and H7 of the Q pin within
  0.8 dB. H6 of Q moved from -104.7 to -106.2 dBc, 1.5 dB. The change phasors of Q fall
  as 1/n from -102.1 dBc (H2), so a drift of about a microvolt at the Q pin is still
  leaking into that window. The gate averages moved by -0.59 mV (I) and +0.06 mV (Q).
  This run used the deck with the reset released at 200 ns.

  The third long run used the final deck (reset released at 75 ns, the step schedule
  of "CI over its CPU budget", commit 2d0977c) with the same command, and took 69
  minutes while other runs shared the machine. H2 to H7 of the I pin agree within
  0.43 dB and those of the Q pin within 0.85 dB, except H6 of Q, which moved from
  -105.5 to -106.9 dBc (1.37 dB, change phasor -111.9 dBc). The gate averages moved by
  -0.58 mV (I) and +0.08 mV (Q). The drift is in the load, not in the amplifier:

  - The period averages of the Q pin fall by 72 uV over the record, 28 uV of it in the
    first 4 us, with a time constant of 8.1 us. That is the tissue model's 4.7 nF
    through 11 kOhm in parallel with 2 kOhm. The I pin falls by 10 uV with the same
    time constant.
  - Two top runs to 6.575 us that saved the load nodes showed the amplifier's own
    output, ahead of the 1 kOhm series resistor, holding within 1.5 uV from 1.6 to
    6.6 us. Over the same time the body node of the Q load fell from 0.78 to 0.46 mV
    and that of the I load from 0.11 to 0.05 mV, and the change of the load current
    through the series resistor is the drift of the pin.
  - The offset is left on the 4.7 nF when the swing starts at the end of the settle
    window. A sine that starts at phase phi leaves a DC offset of cos phi times the
    node's own swing (0.62 mV peak here) on an RC node whose corner (20 kHz) lies far
    below 1 MHz. The Q pin starts near its peak phase and the I pin near zero.
  - A mute switch four times wider (16 um), which lowers the pins' offset in reset,
    cut the drift of the Q pin by a quarter only, and we did not keep it.

  Meeting 1 dB at H6 of Q would take a swing that builds up over several periods (a soft
  start, which changes the architecture) or a window tens of us later, which CI cannot
  afford. The row stays in ``signoff/pending`` with its best figure, 1.37 dB, after
  these three attempts.

  The 1 dB test was the wrong measure for harmonics near the solver's floor. A window
  now counts as settled when every harmonic H2 to H13 of both pins changes by at most
  -90 dBc as a phasor against a window at least five coupling time constants later. The
  fourth long run used the one-period top deck (window 1.575 to 2.575 us, commit
  da9c313, trim codes 7, 1 and 14) and a second window 62 us later, at the three
  corners at once::

      make -j3 long-run    # signoff sim build/long_run_CORNER.toml top_long --corner CORNER

  ========  ===================  ==================  =================  ===========
  corner    largest change       fundamental I, Q    coupling tau       run time
  ========  ===================  ==================  =================  ===========
  tt        -100.9 dBc (H2, Q)   +1, +3 uV           7.8 us             70 min
  ss_cold   -95.7 dBc (H2, Q)    +4, +5 uV           10.9 us            69 min
  ff_hot    -104.5 dBc (H2, Q)   0, +3 uV            4.6 us             70 min
  ========  ===================  ==================  =================  ===========

  The time constants come from the NMOS gate averages over single periods 10 us apart,
  which fall by a factor of 3.6 (tt), 2.5 (ss_cold) and 8.7 (ff_hot) every 10 us, so
  62 us is 5.7 of them at ss_cold, the slowest corner. The average over the last
  period reads 10 to 24 uV above the one 12 us before it at every corner, although the
  earlier periods approach it monotonically. We did not find the cause. It is included
  in the change above. The window is settled at every corner.

Bench time-outs with the extracted array
  In the first clean-clone run with the drawn array, the filter bench (30 minute limit)
  and the amplifier loop bench stalled in their operating points, because the extracted
  array with its coupling capacitors fills in under ngspice's default sparse solver.
  Every bench that holds the array now sets ``.option klu`` (amp_loop at tt: 12 s). The
  same run started 44 simulations on a machine that other jobs shared, and the top runs
  hit their 12 minute limit, which is now 20 minutes. One summer seed (29) stopped with
  'timestep too small' at the reset release. The reset now reaches the flops through
  1 kOhm, as from a pad driver, and that seed finishes. In the next clean-clone run three
  other seeds (5, 16 and 24) stopped at the same instant (100.6 ns), so the change only
  moved the failure, as every earlier change of edge or step did. The next entry has
  the cause and the cure.

Seeds that stopped at the reset release
  Seeds 5, 16 and 24 of the summer bench (tt, extracted array) and the run without
  mismatch stopped with 'timestep too small; trouble with node vdd' at 100.6 ns. There
  rst_n, rising through 1 kOhm, crosses the thresholds of the reset transistors, and in
  the four flops whose D is high (xff_i0 to xff_i2 and counter stage 0) the reset NAND,
  the master transmission gate and the master inverter switch, from 100.4 to 101.0 ns.
  The failed step ran from 100.375 to 100.625 ns, 0.25 ns across the start of that
  switching. Newton ran off in it: before the first singular matrix the summer's rppd
  instances report terminal voltages above their vmax of 9.9e9 V (``set ngdebug``).
  After a failed step ngspice cuts the step by 8 and starts Newton from the last
  iterate. Its OSDI load evaluates the compiled PSP and r3_cmc models at that iterate,
  with no predictor and no limiting, so every retry met the same singular matrix
  (xdrivers.xff_i1.net5 at tt) down to a step of 3e-22 s. One step that diverges thus
  ends the run, and no smaller step after it recovers. This is why every earlier change
  of edge or step only moved the failure. itl4 = 1000 changed nothing. The ngspice
  source takes at least 100 Newton iterations whatever itl4 says, so the earlier
  itl4 = 100 changed nothing either.

  The 'singular matrix' on a #NOI node belongs to the operating point. In DC, the PSP
  noise node has only 1/mig to ground, and that vanishes for an off device. Gmin stepping
  settles it, and in the transient all 968 #NOI nodes stayed at exactly 0 V up to the
  failure, so the node plays no part. Most clean-clone logs name an xsummer net there
  instead, because the first singular node of the operating point differs by seed.

  The fix keeps the steps short while the flops leave reset. The reset source still
  ramps from 0 to vdd in 1 ns from 100 ns, but it has a corner every 50 ps up to
  101.5 ns. Each corner is a breakpoint, so the steps there are at most 26 ps (143
  points in 2 ns against about 10), about 2% more points over the run. The release was
  moved by 0 to 0.41 ns in steps of 37 ps (12 runs to 130 ns each). The old deck stopped
  in 11 of 12 runs at tt without mismatch and in 12 of 12 with seed 5, and the new one
  in none. A slower edge is the weaker cure: a 5 ns ramp still stopped 1 of the 12.

  ``signoff sim signoff/denharm.toml summer --corner tt --samples 30 -j 3`` finished all
  30 seeds on the extracted array, with 5432 s of CPU (3.0 minutes a seed). The 27
  seeds that had finished before give the same figures. The three new ones give an HD3
  of -72.19 and -75.65 dBc (seed 5), -72.40 and -76.00 dBc (16) and -75.26 and
  -75.84 dBc (24), I and Q. The worst are still seed 25 for I (-72.17 dBc) and seed 28
  for Q (-71.66 dBc).

  The record cannot be shortened. The steps sit at the 0.25 ns limit (4.65 points per
  ns), so CPU follows the record's length, but the sums' DC is still settling with
  about 57 ns. For seeds 5, 25 and 28, a window ending at 1.3 us gives HD3 from -60.4
  to -64.8 dBc, against -71.7 to -80.7 dBc for the window ending at 1.5 us. With seed
  5 run to 1.7 us, the 0.5 to 1.5 us window is not settled either. HD3 is -72.19 and
  -75.65 dBc there, against -71.40 and -76.53 dBc in 0.7 to 1.7 us, and windows that end
  at 1.6 us or later agree within 0.25 dB. The reset is therefore released at 37.5 ns,
  one clock period earlier at the same phase, and the record ends at 1.54 us, so that
  the analysed period starts 0.5 us after the release. The top bench got the same
  reset ramp, released at 75 ns, through 1 kOhm.

Top run stopped at a clock edge at ff_hot
  In the clean-clone run of 2026-12-23 the top bench at ff_hot stopped with 'timestep
  too small' at 2.677 us, 0.49 ns into a falling clock edge, where the counter's flops
  switch. It is the run-off of the previous entry at a clock edge, and the other 10 top
  runs and all 30 summer seeds finished. With ``trtol=1`` (7 by default) the step
  control reacts as soon as a flop starts to switch, and the same ff_hot deck finished
  with THD of -66.6 and -66.9 dBc. At tt the figures moved by at most 0.1 dB. It costs
  CPU: 650 to 670 s for a top run against about 370 s, with two runs at once. Larger
  steps do not win it back, because with ``trtol=1`` and a limit of 0.5 or 1 ns the top
  runs stopped at 0.96 to 2.33 us. A clock source with a corner every 50 ps through
  each edge, as on the reset, was stopped by hand after 5 minutes of a summer run that
  takes 3.2 minutes without it, and was dropped. The top bench set ``trtol=1`` and kept
  the 0.25 ns limit until the step schedule of the next entry replaced both.

CI over its CPU budget
  The clean-clone runs of 2026-12-23 took 208 and 234 core-minutes against 180, nearly
  all of it in the 11 top runs (112 to 119 minutes) and the 30 summer seeds (90 to 110).
  ngspice's statistics (``rusage all``) for the first 0.8 us of the top bench at tt gave
  5106 time points and 13493 iterations, with three quarters of the CPU in device
  evaluation. A copy with the schematic array in place of the extracted one took 21 %
  less, so the transistors dominate. The 0.25 ns limit alone set 250 of the 400 points
  in each clock period. A run that saved every node showed that no node of the counter
  or the drivers moves faster than 0.1 V/ns outside 0 to 1.8 ns after each clock edge,
  and a second such run at ss_cold found 2.25 ns.

  The benches with flops now place a breakpoint every 0.25 ns from 0.25 ns before to
  2.5 ns after every clock edge, from three pulse sources that connect to nothing else
  (``bench/step_schedule.sp``), and limit the step to 2 ns. ngspice starts the step
  after a breakpoint at a tenth of the spacing, so through the switching the step
  stays below 0.14 ns, half the old limit, and the top bench is back at the default
  trtol. The same 0.8 us took 7009 iterations and 72 s against 128 s, with four runs
  at once. The whole top bench at tt, ss_cold and ff_hot moved THD by at most 0.11 dB
  and H2, H3 and H5 by at most 0.12 dB, while harmonics below -95 dBc moved by up to 3
  dB (H4 of Q at ss_cold, -107.0 to -103.9 dBc). The summer bench at tt moved by at
  most 0.4 dB (HD3 of I from -74.8 to -75.1 dBc). A summer run to 2.54 us, with
  breakpoints every 0.5 ns, showed that its window agrees within 0.25 dB with windows
  up to 1 us later, and that a window starting 0.25 us after the reset release is off
  by 7.6 dB, so the record keeps its length. At the ss_cold_high_supply crossing HD3
  of sum_i moved by 1.4 dB, and the new deck with the old 0.25 ns limit or with reltol
  1e-4 stays within 0.2 dB of the new figure (``doc/crossings.rst``), so the
  breakpoints at the edges account for the move. Three clean-clone runs with the
  schedule gave the same figures. With the long run sharing the machine they took 131.6
  and 146.0 core-minutes (22.6 and 22.4 minutes), and on an otherwise idle machine 126.4
  core-minutes (17.2 minutes).

CI over its CPU budget on a slower machine
  The clean-clone run of commit 6837313 took 121.7 core-minutes here and 230 on a
  machine of the same kind with a 2.0 GHz Xeon, where a top run took 9.3 minutes and
  a summer seed 3.9. A 2-core machine of that sort would need about 115 minutes, and
  the model bench, the counter's flow and the faults were still to come. The budget is
  now 95 core-minutes on this machine before the flow and the faults, so we cut
  simulated time that no figure reads and kept every corner, seed and row. A cut is
  taken only when, at tt, every harmonic H2 to H13 of both outputs changes by at most
  -90 dBc as a phasor, each fundamental by at most 0.5 mV and the I/Q phase by at most
  0.02 degree (``python3 -m denharm.measure compare``).

  - The top bench analyses one period, 1.575 to 2.575 us, in place of two, and its
    record ends there. At tt (``signoff sim signoff/denharm.toml top --corner tt``,
    2026-12-23) the new deck against the old one changes the harmonics by at most
    -118.1 dBc, the fundamentals by 0.4 uV and the I/Q phase by 0.0003 degree, and
    its own window reproduces the old record's waveform within -159.6 dBc. The run
    took 2.67 CPU-minutes against 3.75. A window started 0.25 us earlier would have
    changed by -88.8 dBc, so the 0.55 us after the settle window stays.
  - The settling figure compared the gate averages of two periods. It is now the
    change of each NMOS gate and of each pin over the analysed period, whose ends fall
    at the same clock phase (``settle_gate_drift_mv``, ``settle_pin_drift_uv``), so
    every corner and seed keeps one. At tt it reads 0.077 mV and 12.1 uV.
  - The summer bench drives the drivers from sources and starts inside the running
    cycle (next entry).

  The clean-clone ``.ci/run`` of commit 9a5b02b, with the model bench, took 77.5
  core-minutes and 13.9 minutes here, with the same verdicts. The 11 top runs took 33.4
  minutes, the 30 summer seeds 35.4 and the model bench 4.4. The same run of commit
  a1e0f06 gave the same figures in 92.7 core-minutes (top 39.3, summer 41.0, model
  6.1), with no other job on the machine, so its speed moves by up to a fifth between
  runs. The flow and the faults must fit in what is left of 100 core-minutes at the
  slower of these.

  With the flow, the faults and the datasheet, the clean-clone run of commit 551c623
  took 83.7 core-minutes and 15.3 minutes on the EPYC machine and 170.5 core-minutes
  and 32.1 minutes on the Xeon one, with the same figures. There a top run took 6.5
  to 7 minutes with eight at once and 5.2 minutes alone, and a summer seed about 2.5
  minutes; the top and summer benches are about 152 of the 170.5 core-minutes. Even
  if none of their simulated time before the analysed period were needed, which is
  about 61 % of a top run and 20 % of a summer seed, the run would still need about
  144 core-minutes there. No cut of simulated time that no figure reads brings that
  machine to 100. The budget is met on the EPYC machines of the recorded runs and not
  on the Xeon one, and the README gives both figures.

Summer bench without the counter
  A summer seed still took 99 s of CPU at tt on the developers' machine (AMD EPYC, the
  run's own time from its folder), and the 30 seeds are about half of CI. The bench
  simulated the counter's 9 flops and 14 gates and a 1.54 us record whose analysed
  period started 0.5 us after the reset release. Neither is read by any figure.

  The drivers' phase inputs now come from pulse sources through 3 kOhm, about the
  output resistance of sg13g2_dfrbpq_1 in the tt Liberty (2.2 to 4 kOhm from its delay
  and transition slopes), with the counter's wire estimates on each phase net
  (``bench/counter_phases.sp``). Their timing was read from a 0.3 us run of the old
  deck at tt. The flop outputs cross half supply 1.07 ns after the clock source starts
  to rise, 0.25 ns after clkb, with 88 ps from 20 to 80 %, and the inverted phases
  follow 35 ps later with 41 ps edges. Each phase follows the counter's sequence, high
  from edge k+1 to edge k+9 of the 16-clock cycle.

  The counter's clock pins stay on clkb as 24.9 fF, nine CLK pins of 2.77 fF (tt
  Liberty, mean of rise and fall). The spine to them is already in the drivers' 40 fF.
  We compared three loads in 0.3 us runs at tt:

  ===========================  ==============  ==============  =============
  load on clkb                 rise at 50 %    fall at 50 %    per iteration
  ===========================  ==============  ==============  =============
  counter (old deck)           63.3166 ns      94.5130 ns      7.7 ms
  nine kit flops, D static     63.3107 ns      94.5122 ns      6.2 ms
  24.9 fF                      63.3163 ns      94.5133 ns      4.5 ms
  ===========================  ==============  ==============  =============

  The capacitance puts clkb's edges within 0.3 ps of the counter's at half supply,
  closer than idle flops, which lack the counter's switching. The upper part of the
  rising edge is faster without the counter (80 % point 12 ps earlier, 6 ps more with
  the idle flops), because the counter's flops and gates no longer draw their current
  from vdd while clkb rises. tap_delay_ps is therefore 12 ps shorter, the same for every
  tap, and vdd_power_uw no longer holds the counter's own 3.9 uW.

  The retiming flops cannot leave reset before the clock edge at t = 0, so with a reset
  the taps start at 62.5 ns from the reset state, and initial conditions on the ladders
  decay while the taps are held low. A linear model of the ladder (time constants of
  11, 22 and 55 ns) needed initial voltages near -10 V to land on the running state at
  62.5 ns. It also showed that initial conditions at vref/2 settle slower than the reset
  state for the I ladder, because at t = 0 the I sum is near its minimum. The bench
  therefore starts inside the running cycle. rst_n is high, the slave latch of each
  retiming flop starts with its tap of state 14 (an .ic on its internal node), and the
  ladder nodes start at the voltages that a tt run had at 1 us, one cycle later. The
  deck fails if the taps are not in state 14 at 0.5 ns, since a stale net name in an
  .ic is only a warning. The analysed period is 0.25 to 1.25 us.

  The two cuts were measured one after the other. With the sources in place of the
  counter and the running start, a run to 1.54 us took 66 s against 99 s. With the
  initial voltages of the linear model (7 to 10 mV off for Q), that run gave a harmonic
  change against the old deck of -72.7 dBc for the window starting at 0.1 us, -88.0 dBc
  at 0.2 us and -94.7 dBc at 0.25 us. With the voltages read from that run, windows
  starting at 0.2 and 0.25 us gave -98.3 dBc, so 0.25 us leaves room for crossings,
  where the running state differs from tt.

  Each deck was run at tt with ``signoff sim signoff/denharm.toml summer --corner tt
  --samples 0`` and its records compared with ``python3 -m denharm.measure compare NEW
  --reference OLD --periods 1 --reference-periods 1`` (one period each, 2026-12-23):

  ====================================  ===================  ========================
  figure                                tt                   seed 18
  ====================================  ===================  ========================
  largest change of H2 to H13 (phasor)  -98.3 dBc (H8 of Q)  -94.5 dBc (H8 of I)
  change of fundamental, I and Q        0.4 and 2.4 uV       -1.1 and 4.0 uV
  change of I/Q phase                   -0.0004 deg          -0.0007 deg
  HD3 of sum_i, old and new             -75.06, -74.86 dBc   -74.67, -74.57 dBc
  HD3 of sum_q, old and new             -78.33, -78.32 dBc   -74.83, -74.91 dBc
  tap skew, old and new                 31.8, 31.0 ps        38.6, 40.1 ps
  CPU of one run, old and new           99 s, 61 s           101 s, 55 s
  ====================================  ===================  ========================

  The mismatch draw follows the order of the instances, and the counter's transistors
  came first in the old deck, so seed 18 of the new deck is another sample than seed
  18 of the old one (HD3 of sum_i -71.32 dBc in the old deck), and CI's 30 seeds are 30
  new samples. The seed column therefore compares the new deck with the old one whose
  counter instance was moved behind the ladders, so that both draw the same values for
  the drivers, the array and the ladders. These two runs were the decks that signoff
  writes, with the mismatch sections and ``.option seed=18`` set by hand, because
  ``signoff sim`` takes no single sample.

  ngspice's statistics (``rusage all``) for the whole record at tt gave 4195 time
  points, 13807 iterations and 92 s for the old deck, and 3436 points, 11043 iterations
  and 53 s for the new one. The shorter record takes 18 % fewer points, and without the
  counter an iteration takes 4.6 ms against 6.5 ms. The same run of the new deck took
  53 to 62 s of CPU beside the machine's other jobs, and seed 2 took 62 s of CPU on its
  own but 116 s of wall time inside the 30-seed run.

  The 30 seeds of CI (``signoff sim signoff/denharm.toml summer --corner tt --samples 30
  -j 1``, seeds 1 to 30 as in ``signoff run``, 2026-12-23) took 1831 s of CPU with
  signoff's own work, 30.5 core-minutes or 61 s a seed, against about 50 core-minutes
  for the old deck at 99 s a seed. Their runs took 55 to 134 s of wall time each while
  other jobs shared the machine. The worst HD3 is -71.25 dBc for sum_i (seed 22) and
  -72.97 dBc for sum_q (seed 8). The worst of the old deck's samples for sum_i was
  -71.3 dBc (seed 18).

Loop-gain operating point at ss_cold
  The amp_loop bench recomputes the operating point for each of its four AC runs. At
  ss_cold the fourth one spent over 9 minutes in gmin and source stepping. The bench
  now skips gmin stepping (``gminsteps=0``) and finishes in 25 s, with the same phase
  margin. signoff notes that one of its operating points came from ngspice's
  transient fallback, so the bias point of that run is not proven settled.


Harmonic phase referred to the wrong instant
  The measurement refers each harmonic's phase to t = 0 so that two windows can be
  compared, but it rotated the phasor the wrong way. I/Q phase was not affected,
  because both pins share one window. It showed when the settle comparison put the
  same harmonic of two windows in antiphase. The rotation now has the right sign,
  and a test compares windows that start at fractional periods.

Extracted array stalled the sparse solver
  The HD3 deck of the drawn array never finished on the extracted netlist, because
  ngspice's default sparse solver filled in (2 s per factorisation). ``.option klu``
  brought a 2 ns test from 178 s to 1.2 s, and the deck now runs in about a minute.

Lumped summer in the filter bench
  With a lumped 3.86 kOhm source in place of ``summer_array`` the filter corner at
  ss came out 7% high (2.133 against 1.988 MHz at code 8), because the strings'
  distributed capacitance adds to C1. The filter bench uses the real array with
  every tap tied to the AC source.

Two trim searches that disagreed
  ``make trim`` searched the schematic array with its own header, while the filter
  bench searched the extracted array through signoff, so the two gave codes 2 and 1
  at ss, and the top bench at ss_cold ran with a code that the filter bench would not
  pick. ``make trim`` now runs the filter bench through signoff at tt, ss_cold and
  ff_hot and writes the code that each run prints into ``trim/codes.sp``. Both search
  at 27 C and 1.2 V. The run of 2026-12-23 gave codes 7, 1 and 14.

Slow operating points
  The whole-circuit operating point fails plain Newton and gmin stepping and falls
  back to source stepping, up to about 56 s per trim code at ss in the filter bench
  and 27 s in the top bench. The top bench sets ``gminsteps=0`` to go straight to
  source stepping (7 s at tt).

  The filter deck still ran gmin stepping with the extracted array, about 7 s for
  each of its 16 codes at tt. With ``gminsteps=0`` its search at tt took 18.5 s
  against 127 s and printed the same corners for every code.

Model
-----

Pin network stuck at one output in Icarus
  The first model wrote the same pin waveform for I and Q, although the amplifier
  outputs differed. Icarus 13 evaluated the initialisers of variables declared in
  automatic tasks and functions (``real x = ...;``) once only, and a task that passed
  elements of a two-dimensional real array as output arguments left them at zero.
  The model now declares and assigns separately and computes each slope of the pin
  network in a function that returns it.

Three poles alone do not fit the ladder
  A fit of three poles to the response from the taps to the ladder output, 10 kHz
  to 30 MHz, gave a complex pair near 10 MHz at tt. The strings of the summer array
  are distributed RC lines and add about a nanosecond of delay, which three real
  poles cannot follow. The bench now sweeps a pure delay from 0 to 3 ns in 50 ps
  steps, fits the poles to the response with that delay removed, and keeps the fit
  with the least error over H1 to H13 (0.65 ns and 0.06 dB at tt, code 7). The
  model adds the delay to every tap of that output.

Logarithmic AC points miss 1 MHz
  ``ac dec 10`` from 10 kHz put its points at 1.0014 MHz and 0.7954 MHz, not at
  1 MHz, and the first weights run stopped on a missing point. The bench now
  interpolates each transfer at 1 MHz and takes the weights at the exact first
  point, 10 kHz.

Driver bench took a phase on the wrong edge at ss_cold
  The driver bench of the model drives the phase inputs from sources that change
  0.2 ns after the clock pin crosses vdd/2. At ss_cold the clock buffer is slower, so
  the retiming flops took the new phase on that same edge, tap_i0 rose one clock
  early and the bench stopped (``make model-sweep``, 2026-12-23). In the circuit the
  counter changes its outputs only after clkb and its own flops. The sources now
  change 1 ns after the clock pin.

What limits the agreement between model and transistors
  The model bench at tt gave a THD of -67.34 and -67.78 dBc (I and Q) against
  -67.36 and -67.38 dBc from the top transient, an error of 0.41 dB on the Q pin
  (``signoff sim signoff/denharm.toml model --corner tt --samples 0``,
  2026-12-23, top deck of two periods). With the one-period top deck, ``make model``
  and the clean-clone CI of commit 9a5b02b gave -67.36 and -67.78 against -67.38 and
  -67.35 dBc, 0.43 dB. THD at tt is HD2 with about 7 dB to spare over the odd harmonics, so
  the agreement rests on the amplifier bench:

  - HD2 of the I pin agrees within 0.16 dB (-68.72 against -68.57 dBc), while that of
    the Q pin is 0.53 dB low in the model (-68.54 against -68.02 dBc). The amplifier
    bench feeds each amplifier a clean sine through the real summer array and ladder,
    with the settle window of the top bench, and its Q amplifier gives -68.53 dBc at
    its output. The tap duty error (at most 8.8 ps) is worth at most -91 dBc of H2 for
    one tap, and H3 and H5 at the amplifier input mix into H2 far below that, so
    neither explains the difference. What the amplifier bench leaves out is the
    vref and vdd ripple of the running drivers and the phase at which the settle window closes on Q. It
    was not traced further.
  - H3 and H5 come from the weights, the tap and string delays and the ladder, and
    agree within 0.4 dB (H3) and 0.8 dB (H5) on the I pin. They carry the error of the
    delay-and-poles fit of the ladder (0.06 dB up to H13) and of treating each
    string as a delay at its 1 MHz value.
  - The amplifier's closed loop is one pole at 2 MHz times the loop gain, plus a
    delay that makes up its measured phase at 1 MHz (-7.14 degrees against -3.8
    degrees for the pole alone). Its HD2 and HD3 are taken at one level, so a trim
    code that changes the amplitude scales them as a polynomial would, which the
    transistors need not follow at the ends of the trim range.
  - Both runs analyse the same window, 0.55 us after the settle window, and share the
    slow drift of the tissue model's 4.7 nF, which lies below -95 dBc.

Noise bench
-----------

.noise needs an AC source
  The first noise deck had no AC value on any source, and ``.noise`` stopped with
  "ac input not found". The reference source carries ``ac 1`` as the nominal input,
  which no figure reads, because the figures are output noise.

One-point noise result
  A ``.noise`` run of one frequency leaves a scalar, so ``onoise_spectrum[0]``
  failed with "indexing a scalar". The deck reads the vector without an index.

Figures lost to the next analysis
  ``let`` writes into the current plot, which the next analysis replaces. The deck
  prints each figure right after its own analysis.

Faults
------

Compensation slips that move no row
  The planned fault for the model was the Miller capacitor at a wrong size, caught by
  the phase margin. On the amp_loop bench at tt (extracted summer, 2026-12-23) the
  margin stayed at 87.7 degrees with a tenth of the capacitor, 68.6 degrees with a
  hundredth, 119.4 degrees with ten times, 77.5 degrees with ten times the nulling
  resistor and 105.2 degrees with a tenth of Cab. The loop phase stays between -100 and -40
  degrees from 100 kHz to beyond 100 MHz (``doc/plots/loop_gain.png``), so no
  plausible sizing slip breaks the 60 degree row. What such a slip does move is the loop gain at 2 MHz, which the model
  reads and which the class-AB stage's HD2 needs to be at least 4. That bound is now a
  row of its own (amp_loop_gain, at every corner), and the fault is the capacitor at
  three times its size (2.4 pF), which gives 2.7, 2.1 and 3.7 at tt, ss_cold and
  ff_hot.

Frequency plan
--------------

Idle scaled ladder charging through the window
  At 1 MHz the pins drifted by 1.24 mV over the analysed period (top bench, tt, first
  cut of the ladders), against 12 uV before the plan. The counter's reset state holds
  every tap low, so every ladder capacitor starts at 0 V and charges to the sum node's
  0.4 V after the release. The idle scaled ladder did so through its 34.7 kOhm and
  larger resistors, microseconds after the window. With the scaled ladder's capacitors
  left out the drift fell to 78 uV, and an amplifier that mutes by shorting Rf in place
  of opening Rin drifted as much, so the mute was not the cause. The scaled ladder's
  base bank now has its own bottom-plate switch on rf_sel0 (points 0 to 5), so at 1 to
  10 MHz every one of its banks floats. The drift went from 84.6 to 72.6 uV at 1 MHz and
  from 292 to 166 uV at 10 MHz (top bench, tt, with the ladders and amplifier of this
  change). What is left at 10 MHz is above the 125 uV of the plan row and stays listed.

Falling clock edges alone in the step schedule
  Breakpoints only around the edge on which the flops take their data stopped the top
  bench with 'timestep too small' 15 s into the run. Both edges keep their breakpoints.

Solver settings of the top and summer benches
  trtol=20 and an 8 ns step limit between clock edges took 309 s to 260 s off the top
  bench at 1 MHz and tt. Against trtol=7 and 2 ns no harmonic H2 to H13 of either pin
  moved by more than -93.6 dBc as a phasor, the fundamental by 0.09 mV and the I/Q
  phase by 0.0002 degree, inside the bench-change bounds (-90 dBc, 0.5 mV, 0.02
  degree), so the top bench keeps them. The same settings in the summer bench moved
  HD3 of I from -76.7 to -74.5 dBc (-80.9 dBc as a phasor), so the summer bench keeps
  its own.

Trim search against the 1 MHz rows
  With every point in the search, the code of least worst error at tt (code 4) put the
  1 MHz point at 2.728 MHz, outside its locked rows of 2.3 to 2.7 MHz. The search now
  moves the code towards the 1 MHz point until it lies within 8%, which gives code 5 at
  tt (2.641 MHz) and leaves the worst point 13.5% off.

Filter bench operating point at ss_cold
  At ss_cold the filter bench's operating point at code 0 and at the corner's own
  1.08 V and 0 C needs ngspice's transient fallback after source stepping fails, also
  with gmin stepping allowed. The bench counts that as a failure, so it prints no
  corner at ss_cold. The search now skips a code that fails, and the corner run stays
  open (``signoff/pending``).

make trim stopped on a missed row
  ``make trim`` took a non-zero exit of ``signoff sim`` as a failed search, so a row
  that missed (the 1 MHz corner at tt) stopped it. It now needs only that the bench ran
  and printed one code.

Open banks' bottom plates fill the 500 kHz point
  The first scaled ladder, ten times today's with the same shape, could not reach its
  500 kHz corner. The bottom plates of the open banks (about 0.6 to 0.9% of their
  area, estimated from the kit's rfcmim oxide term), Rin_slow's own capacitance, the
  wire and the keeper well already exceeded the node's capacitance, and the base banks
  shrank to the least cmim. R3 went down to 187.5 kOhm and capacitance moved from C1
  to C2 and C3 at the same total area, and each bank's bottom plates are estimated as
  one compact block. The base is sized against about 50% of open-bank plates at
  500 kHz, and the point moves about 8% for a 20% error in that estimate, which only
  the drawn ladder can settle.

Wide bank switches stalled the operating point
  With 2 to 2.4 um bank switches the operating point at ff needed 75 to 160 Newton
  iterations whenever an open bank carried trim units that were on, and the filter
  deck fell back to source stepping and once to the transient fallback. Those plates
  form a group held only by the bank's keeper against the switch's leakage. Bank
  switches of 0.5 um converge in under 25 iterations at every corner, and their
  1.8 kOhm stays under 0.07 rad at the highest corner each bank serves.

Bottom plates need no nodeset
  A bottom plate rests at vss with its switch closed and at its top plate's vref/2
  when held open, so one nodeset is wrong for half the jobs of a deck, and a wrong
  start on a plate stalled Newton at ff. The filter bench sets the amplifier and bias
  nets from a first operating point of the run and the ladder signal nets at vref/2,
  and leaves the plates alone.

KLU rejects nodesets and .ic on nets between kit resistors
  A nodeset or .ic on a net that joins rppd units alone stopped the run ("needed
  element doesn't exist in the matrix"), because the resistor model stamps nothing on
  the diagonal of its terminals. The filter bench picks its nets from the devices they
  touch, and the summer bench starts only nets that touch a capacitor or a MOS.

Summer bench cost
  Both ladders on each sum node add 576 MOS to the summer transient. At the same
  11,150 iterations the matrix load rose from 41 to 76 s and a run from 59 to 100 s
  of CPU at tt. The window starting at 0.25 us agrees with one 2 us later within
  -100 dBc for every harmonic.

Ladders tuned against the first-cut amplifier
  The ladders' banks were sized with the first-cut amplifier as their load, where they
  met the filter row at every corner (worst 1.71, 3.47 and 2.67% at tt, ss_cold and
  ff_hot, codes 7, 2 and 13). The amplifier of this change presents another load at
  each point (its Rin of 40 units of 1.25 kOhm, its shift resistors and its segments),
  and with it the same ladders spread from -13.5 to +5.7% at tt at their best code
  (filter bench, tt). The banks must be sized again against this amplifier, and the
  filter rows stay listed until then.

The 10 kHz point at ff_hot
  ``make plan`` stopped before its ff_hot runs, and the documents called them not
  run, but the 10 kHz point fails there: THD above -50 dBc and both fundamentals
  above 220 mV. The report that found it saw the sum node and the scaled ladder clean
  at that corner, and the distortion static, formed in the amplifier, and needing both
  the fast devices and 85 C. It points to leakage of the off NMOS switches at the
  virtual ground into the scaled pair's feedback of four 123 kOhm units. None of this
  was run again or traced in this change. The excess amplitude follows from the small
  margin of the fundamental at tt. Not fixed yet: the datasheet says the point fails,
  and the row stays in ``signoff/pending``.
