summer array HD3: tap square waves through driver resistance into the array and both ladders

.include $ROOT/trim/codes.sp
.include $ROOT/netlist/rc_ladder.sp
.include $ROOT/netlist/rc_ladder_scaled.sp

* Each driver's on-resistance is 0.5 kOhm for every eight-unit string it drives, so every
* tap loses the same fraction of its weight. A seven-unit string counts as 8/7 of one.
.param ron_w0 = {500/(2 + 8*8/7)}
.param ron_w1 = {500/(9*8/7)}
.param ron_w2 = {500/(1 + 6*8/7)}
.param ron_w3 = {500/(2 + 2*8/7)}

* Phase k is high for half of the 1 us period from k x 62.5 ns on. A phase that is high
* at t = 0 starts high, so the record is periodic from the start.
.param period = 1u
.param step = {period/16}

* GROUND
vground vss 0 0

* TAP SQUARE WAVES (I SUMS PHASES 13 TO 3, Q PHASES 1 TO 7)
vphase13 drive_i0 0 pulse({vref} 0 {13*step - period/2} 1n 1n 499n {period})
vphase14 drive_i1 0 pulse({vref} 0 {14*step - period/2} 1n 1n 499n {period})
vphase15 drive_i2 0 pulse({vref} 0 {15*step - period/2} 1n 1n 499n {period})
vphase0 drive_i3 0 pulse(0 {vref} 0 1n 1n 499n {period})
vphase1 drive_i4 0 pulse(0 {vref} {1*step} 1n 1n 499n {period})
vphase2 drive_i5 0 pulse(0 {vref} {2*step} 1n 1n 499n {period})
vphase3 drive_i6 0 pulse(0 {vref} {3*step} 1n 1n 499n {period})
vphase1q drive_q0 0 pulse(0 {vref} {1*step} 1n 1n 499n {period})
vphase2q drive_q1 0 pulse(0 {vref} {2*step} 1n 1n 499n {period})
vphase3q drive_q2 0 pulse(0 {vref} {3*step} 1n 1n 499n {period})
vphase4 drive_q3 0 pulse(0 {vref} {4*step} 1n 1n 499n {period})
vphase5 drive_q4 0 pulse(0 {vref} {5*step} 1n 1n 499n {period})
vphase6 drive_q5 0 pulse(0 {vref} {6*step} 1n 1n 499n {period})
vphase7 drive_q6 0 pulse(0 {vref} {7*step} 1n 1n 499n {period})

* DRIVER RESISTANCE
rdrive_i0 drive_i0 tap_i0 {ron_w3}
rdrive_i1 drive_i1 tap_i1 {ron_w2}
rdrive_i2 drive_i2 tap_i2 {ron_w1}
rdrive_i3 drive_i3 tap_i3 {ron_w0}
rdrive_i4 drive_i4 tap_i4 {ron_w1}
rdrive_i5 drive_i5 tap_i5 {ron_w2}
rdrive_i6 drive_i6 tap_i6 {ron_w3}
rdrive_q0 drive_q0 tap_q0 {ron_w3}
rdrive_q1 drive_q1 tap_q1 {ron_w2}
rdrive_q2 drive_q2 tap_q2 {ron_w1}
rdrive_q3 drive_q3 tap_q3 {ron_w0}
rdrive_q4 drive_q4 tap_q4 {ron_w1}
rdrive_q5 drive_q5 tap_q5 {ron_w2}
rdrive_q6 drive_q6 tap_q6 {ron_w3}

* ARRAY UNDER TEST
xsummer tap_i0 tap_i1 tap_i2 tap_i3 tap_i4 tap_i5 tap_i6
+ tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6 sum_i sum_q vss summer_array

* LADDERS AND AMPLIFIER INPUTS
vtrim0 trim0 0 {vdd*trim_bit0}
vtrim1 trim1 0 {vdd*trim_bit1}
vtrim2 trim2 0 {vdd*trim_bit2}
vtrim3 trim3 0 {vdd*trim_bit3}
* Both ladders of each sum at the 1 MHz point: every bank of the 1 MHz ladder on and
* every bank of the scaled ladder off.
vpoint point_high 0 {vdd}
xladder_i sum_i filtered_i trim0 trim1 trim2 trim3 point_high point_high point_high vss rc_ladder
xladder_q sum_q filtered_q trim0 trim1 trim2 trim3 point_high point_high point_high vss rc_ladder
xscaled_i sum_i scaled_i trim0 trim1 trim2 trim3 vss vss vss vss vss vss vss rc_ladder_scaled
xscaled_q sum_q scaled_q trim0 trim1 trim2 trim3 vss vss vss vss vss vss vss rc_ladder_scaled
xinput_i filtered_i virtual_ground vss rppd w=0.5u l=98.2u  $ the amplifier's 50k input resistor
xinput_q filtered_q virtual_ground vss rppd w=0.5u l=98.2u
vvirtual virtual_ground 0 0.4

* Use KLU. With the default sparse solver the coupling capacitances of the extracted
* array fill the matrix in, and each factorisation took 2 s.
.option klu

.control
save v(sum_i) v(sum_q)

* The ladders settle within about 0.3 us. Two whole periods after 1 us are analysed.
tran 0.2n 3u 1u 0.5n
linearize v(sum_i) v(sum_q)

* HARMONICS OVER WHOLE PERIODS
* One period is 5000 samples of 0.2 ns. The last sample of the record starts a third period.
let omega = 2*pi*1e6
let samples = 5000
let phase = omega*time
foreach node sum_i sum_q
  foreach window 0 1
    let first = $window*samples
    let last = first + samples - 1
    let wave = v($node)[first,last]
    let angle = phase[first,last]
    let fundamental = 2*sqrt(mean(wave*cos(angle))^2 + mean(wave*sin(angle))^2)
    foreach order 3 5 7 9 11 13
      let harmonic = 2*sqrt(mean(wave*cos($order*angle))^2 + mean(wave*sin($order*angle))^2)
      let h{$order}_{$window} = db(harmonic/fundamental)
    end
  end
  let hd3_{$node}_dbc = h3_1
  let hd3_{$node}_drift_db = h3_1 - h3_0
  let h5_{$node}_dbc = h5_1
  let h7_{$node}_dbc = h7_1
  let h9_{$node}_dbc = h9_1
  let h11_{$node}_dbc = h11_1
  let h13_{$node}_dbc = h13_1
end
let hd3_i_dbc = hd3_sum_i_dbc
let hd3_q_dbc = hd3_sum_q_dbc
let hd3_worst_dbc = hd3_i_dbc + (hd3_q_dbc gt hd3_i_dbc)*(hd3_q_dbc - hd3_i_dbc)
print hd3_i_dbc hd3_q_dbc hd3_worst_dbc
print hd3_sum_i_drift_db hd3_sum_q_drift_db
print h5_sum_i_dbc h7_sum_i_dbc h9_sum_i_dbc h11_sum_i_dbc h13_sum_i_dbc
print h5_sum_q_dbc h7_sum_q_dbc h9_sum_q_dbc h11_sum_q_dbc h13_sum_q_dbc
.endc

.end
