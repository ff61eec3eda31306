summer bench: counter, square drivers and summer array into both ladders

.include $ROOT/trim/codes.sp
.include $ROOT/bench/reset_ramp.sp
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
xreset rst_n reset_ramp release=37.5n  $ through a 1 kOhm pad driver

xsteps 0 step_schedule edge=31.25n  $ breakpoints through every clock edge

* TRIM CODE
vtrim0 trim0 0 {vdd*trim_bit0}
vtrim1 trim1 0 {vdd*trim_bit1}
vtrim2 trim2 0 {vdd*trim_bit2}
vtrim3 trim3 0 {vdd*trim_bit3}

* CIRCUIT UNDER TEST
xcounter clkb rst_n phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 settle vdd vss johnson_counter
xdrivers clk rst_n phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 clkb
+ tap_i0 tap_i1 tap_i2 tap_i3 tap_i4 tap_i5 tap_i6 tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6
+ vdd vref vss square_drivers
xsummer tap_i0 tap_i1 tap_i2 tap_i3 tap_i4 tap_i5 tap_i6
+ tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6 sum_i sum_q vss summer_array

* LADDERS AND AMPLIFIER INPUTS
* Each ladder ends in the amplifier's 50k input resistor, returned to a source at the
* level of the amplifier's virtual ground.
xladder_i sum_i filtered_i trim0 trim1 trim2 trim3 vss rc_ladder
xladder_q sum_q filtered_q trim0 trim1 trim2 trim3 vss rc_ladder
xinput_i filtered_i virtual_ground vss rppd w=0.5u l=98.2u
xinput_q filtered_q virtual_ground vss rppd w=0.5u l=98.2u
vvirtual virtual_ground 0 0.4

.option klu reltol=1e-3

.control
save v(clk) v(half) v(sum_i) v(sum_q)
+ v(tap_i0) v(tap_i1) v(tap_i2) v(tap_i3) v(tap_i4) v(tap_i5) v(tap_i6)
+ v(tap_q0) v(tap_q1) v(tap_q2) v(tap_q3) v(tap_q4) v(tap_q5) v(tap_q6)
+ v(vref_ext) v(vdd_ext) i(vreference) i(vsupply)

tran 1n 1.54u 0.49u 2n

* TAP DELAYS
* Every tap edge is taken modulo the clock period from one clock edge, rising and falling.
meas tran clock_edge when v(clk)=v(half) rise=1 from=0.54u
let period = 62.5n
let delay_max = 0
let delay_min = 1
foreach tap tap_i0 tap_i1 tap_i2 tap_i3 tap_i4 tap_i5 tap_i6 tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6
  meas tran edge_rise when v($tap)=0.4 rise=1 from=0.54u
  meas tran edge_fall when v($tap)=0.4 fall=1 from=0.54u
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
let reference_power = -i(vreference)*v(vref_ext)
let supply_power = -i(vsupply)*v(vdd_ext)
meas tran reference_average avg reference_power from=0.54u to=1.54u
meas tran supply_average avg supply_power from=0.54u to=1.54u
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
