summer bench: square drivers and summer array into both ladders, phases from sources

.include $ROOT/trim/codes.sp
.include $ROOT/bench/counter_phases.sp
.include $ROOT/bench/step_schedule.sp

* SUPPLIES
vsupply vdd_ext 0 {vdd}
rsupply vdd_ext vdd 0.5
rground vss 0 0.5
vreference vref_ext 0 {vref}
rreference vref_ext vref 1
creference vref 0 100n

* CLOCK AND RESET
vclock clk_ext 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclock clk_ext clk 50
vhalf half 0 {vdd/2}  $ clock threshold for the delay measurement
vreset reset_ext 0 {vdd}
rreset reset_ext rst_n 1k  $ pad driver, released before t = 0

xsteps 0 step_schedule edge=0  $ breakpoints through every clock edge

* TRIM CODE
vtrim0 trim0 0 {vdd*trim_bit0}
vtrim1 trim1 0 {vdd*trim_bit1}
vtrim2 trim2 0 {vdd*trim_bit2}
vtrim3 trim3 0 {vdd*trim_bit3}

* CIRCUIT UNDER TEST
* The counter's outputs come from sources timed and loaded like it at tt, and its
* clock pins stay on clkb (bench/counter_phases.sp).
xcounter clkb phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 vss counter_phases
xdrivers clk rst_n phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 clkb
+ tap_i0 tap_i1 tap_i2 tap_i3 tap_i4 tap_i5 tap_i6 tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6
+ vdd vref vss square_drivers
xsummer tap_i0 tap_i1 tap_i2 tap_i3 tap_i4 tap_i5 tap_i6
+ tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6 sum_i sum_q vss summer_array

* LADDERS AND AMPLIFIER INPUTS
* Both ladders hang on each sum node as at the 1 MHz point: every bank of the 1 MHz ladder
* in, the scaled ladder at its base. Each ends in its Rin as output_amp draws it, returned
* through its Rin switch to a source at the level of the amplifier's virtual ground, the
* 1 MHz one closed and the scaled one open.
xfast_i sum_i fast_i trim0 trim1 trim2 trim3 vdd vdd vdd vss rc_ladder
xfast_q sum_q fast_q trim0 trim1 trim2 trim3 vdd vdd vdd vss rc_ladder
xslow_i sum_i slow_i trim0 trim1 trim2 trim3 vss vss vss vss vss vss vss rc_ladder_scaled
xslow_q sum_q slow_q trim0 trim1 trim2 trim3 vss vss vss vss vss vss vss rc_ladder_scaled

xrin_fast_i1 fast_i rin_fast_i1 vss rppd w=1u l=47.8u
xrin_fast_i2 rin_fast_i1 rin_fast_i2 vss rppd w=1u l=47.8u
xrin_fast_i3 rin_fast_i2 rin_fast_i3 vss rppd w=1u l=47.8u
xrin_fast_i4 rin_fast_i3 rin_fast_i4 vss rppd w=1u l=47.8u
xsin_fast_i rin_fast_i4 vdd virtual_ground vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u
xrin_slow_i1 slow_i rin_slow_i1 vss rppd w=1u l=478u
xrin_slow_i2 rin_slow_i1 rin_slow_i2 vss rppd w=1u l=478u
xrin_slow_i3 rin_slow_i2 rin_slow_i3 vss rppd w=1u l=478u
xrin_slow_i4 rin_slow_i3 rin_slow_i4 vss rppd w=1u l=478u
xsin_slow_i rin_slow_i4 vss virtual_ground vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u

xrin_fast_q1 fast_q rin_fast_q1 vss rppd w=1u l=47.8u
xrin_fast_q2 rin_fast_q1 rin_fast_q2 vss rppd w=1u l=47.8u
xrin_fast_q3 rin_fast_q2 rin_fast_q3 vss rppd w=1u l=47.8u
xrin_fast_q4 rin_fast_q3 rin_fast_q4 vss rppd w=1u l=47.8u
xsin_fast_q rin_fast_q4 vdd virtual_ground vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u
xrin_slow_q1 slow_q rin_slow_q1 vss rppd w=1u l=478u
xrin_slow_q2 rin_slow_q1 rin_slow_q2 vss rppd w=1u l=478u
xrin_slow_q3 rin_slow_q2 rin_slow_q3 vss rppd w=1u l=478u
xrin_slow_q4 rin_slow_q3 rin_slow_q4 vss rppd w=1u l=478u
xsin_slow_q rin_slow_q4 vss virtual_ground vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u
vvirtual virtual_ground 0 0.4

* RUNNING STATE AT T = 0
* The bench starts inside the running cycle, so the ladders need no lead-in from the
* reset state. Each retiming flop's slave latch holds its tap of state 14 (i0, q5 and
* q6 high), and the ladder nodes start at the voltages that a tt run had four cycles
* later, at 4 us. The analysed period starts at 0.25 us.
.ic v(xdrivers.xff_i0.net5)={vdd} v(xdrivers.xff_i1.net5)=0 v(xdrivers.xff_i2.net5)=0
+ v(xdrivers.xff_i3.net5)=0 v(xdrivers.xff_i4.net5)=0 v(xdrivers.xff_i5.net5)=0
+ v(xdrivers.xff_i6.net5)=0
.ic v(xdrivers.xff_q0.net5)=0 v(xdrivers.xff_q1.net5)=0 v(xdrivers.xff_q2.net5)=0
+ v(xdrivers.xff_q3.net5)=0 v(xdrivers.xff_q4.net5)=0 v(xdrivers.xff_q5.net5)={vdd}
+ v(xdrivers.xff_q6.net5)={vdd}
.ic v(sum_i)=0.0737 v(xfast_i.n1)=0.0822 v(xfast_i.n2)=0.1028 v(fast_i)=0.1856
+ v(xslow_i.n1)=0.0933 v(xslow_i.n2)=0.1304 v(slow_i)=0.2320
.ic v(sum_q)=0.2148 v(xfast_q.n1)=0.2404 v(xfast_q.n2)=0.2747 v(fast_q)=0.3452
+ v(xslow_q.n1)=0.2817 v(xslow_q.n2)=0.3754 v(slow_q)=0.5054

.option klu reltol=1e-3

.control
save v(clk) v(half) v(sum_i) v(sum_q)
+ v(tap_i0) v(tap_i1) v(tap_i2) v(tap_i3) v(tap_i4) v(tap_i5) v(tap_i6)
+ v(tap_q0) v(tap_q1) v(tap_q2) v(tap_q3) v(tap_q4) v(tap_q5) v(tap_q6)
+ v(vref_ext) v(vdd_ext) i(vreference) i(vsupply)

tran 1n 1.25u 0 2n

* START STATE
* A stale net name in the .ic lines above is only a warning in ngspice, so the taps
* are checked just before the first clock edge reaches them.
let start_errors = 0
foreach tap tap_i0 tap_q5 tap_q6
  meas tran start_level find v($tap) at=0.5n
  let start_errors = start_errors + (start_level lt 0.4)
end
foreach tap tap_i1 tap_i2 tap_i3 tap_i4 tap_i5 tap_i6 tap_q0 tap_q1 tap_q2 tap_q3 tap_q4
  meas tran start_level find v($tap) at=0.5n
  let start_errors = start_errors + (start_level gt 0.4)
end
if start_errors > 0
  echo "Error: $&start_errors taps did not start in state 14"
end

* TAP DELAYS
* Every tap edge is taken modulo the clock period from one clock edge, rising and falling.
meas tran clock_edge when v(clk)=v(half) rise=1 from=0.25u
let period = 62.5n
let delay_max = 0
let delay_min = 1
foreach tap tap_i0 tap_i1 tap_i2 tap_i3 tap_i4 tap_i5 tap_i6 tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6
  meas tran edge_rise when v($tap)=0.4 rise=1 from=0.25u
  meas tran edge_fall when v($tap)=0.4 fall=1 from=0.25u
  let offset = edge_rise - clock_edge
  let delay_rise = offset - period*floor(offset/period)
  let offset = edge_fall - clock_edge
  let delay_fall = offset - period*floor(offset/period)
  foreach delay delay_rise delay_fall
    let delay_max = delay_max + ($delay gt delay_max)*($delay - delay_max)
    let delay_min = delay_min + ($delay lt delay_min)*($delay - delay_min)
  end
  echo "$tap rise $&delay_rise fall $&delay_fall"
  unlet edge_rise edge_fall
end
let tap_skew_ps = (delay_max - delay_min)*1e12
let tap_delay_ps = delay_max*1e12
print tap_skew_ps tap_delay_ps

* POWER
* vdd_power_uw holds the clock buffer and the retiming flops, not the counter's own logic.
let reference_power = -i(vreference)*v(vref_ext)
let supply_power = -i(vsupply)*v(vdd_ext)
meas tran reference_average avg reference_power from=0.25u to=1.25u
meas tran supply_average avg supply_power from=0.25u to=1.25u
let vref_power_uw = reference_average*1e6
let vdd_power_uw = supply_average*1e6
print vref_power_uw vdd_power_uw

* WAVEFORM FOR THE MEASUREMENT
linearize v(sum_i) v(sum_q)
let sum_i = v(sum_i)
let sum_q = v(sum_q)
set wr_singlescale
set wr_vecnames
wrdata wave.txt sum_i sum_q
.endc

.end
