noise: output noise of both pins, with the taps held in one state of the cycle

* ngspice has no periodic noise analysis, and its devices make no noise in a transient,
* so the pins' noise is estimated by .noise about one held state of the running cycle.
* That is a fair estimate because every tap is a low-impedance source in either state,
* so the summer's source resistance and its noise are the same in every state.

.include $ROOT/trim/codes.sp
.include $ROOT/bench/band_plan.sp
.include $ROOT/bench/band_controls.sp
.csparam f0 = {f0}
.csparam wide_stop = {10*f0}
.csparam band_from = {f0 - 500}
.csparam band_to = {f0 + 500}

* SUPPLIES
* The reference is ideal, so its own noise is not in the figures. Its ac 1 is there only
* because .noise needs an input source.
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.5
rground vss 0 0.5
vreference vref_s 0 dc {vref} ac 1
rreference vref_s vref 0.5

* BIAS
xbias ibias_i ibias_q vcm vdd vref vss bias_gen

* TAPS HELD IN COUNTER STATE 1
* Phases 13 to 1 are high, so taps I0 to I4 and Q0 sit at vref and the rest at ground.
* Each tap is held through the on-resistance of its driver, about 0.5 kOhm for each
* string it drives, and that resistor's thermal noise stands for the driver's channel.
rtap_i0 tap_i0 vref 125
rtap_i1 tap_i1 vref 71
rtap_i2 tap_i2 vref 56
rtap_i3 tap_i3 vref 50
rtap_i4 tap_i4 vref 56
rtap_i5 tap_i5 vss 71
rtap_i6 tap_i6 vss 125
rtap_q0 tap_q0 vref 125
rtap_q1 tap_q1 vss 71
rtap_q2 tap_q2 vss 56
rtap_q3 tap_q3 vss 50
rtap_q4 tap_q4 vss 56
rtap_q5 tap_q5 vss 71
rtap_q6 tap_q6 vss 125

* SUMMER
xsummer tap_i0 tap_i1 tap_i2 tap_i3 tap_i4 tap_i5 tap_i6
+ tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6 sum_i sum_q vss summer_array

* LADDERS AT THE CORNER'S TRIM CODE
xladder_i sum_i ladder_i trim0 trim1 trim2 trim3 fast_c0 fast_c1 fast_c2 vss rc_ladder
xladder_q sum_q ladder_q trim0 trim1 trim2 trim3 fast_c0 fast_c1 fast_c2 vss rc_ladder
xscaled_i sum_i scaled_i trim0 trim1 trim2 trim3 rf_sel0 slow_c0 slow_c1 slow_c2 slow_c3 slow_c4 vss rc_ladder_scaled
xscaled_q sum_q scaled_q trim0 trim1 trim2 trim3 rf_sel0 slow_c0 slow_c1 slow_c2 slow_c3 slow_c4 vss rc_ladder_scaled
vtrim0 trim0 vss {vdd*trim_bit0}
vtrim1 trim1 vss {vdd*trim_bit1}
vtrim2 trim2 vss {vdd*trim_bit2}
vtrim3 trim3 vss {vdd*trim_bit3}

* AMPLIFIERS IN THEIR CLOSED LOOPS
* The band controls and the open settle switches come from bench/band_controls.sp.
xamp_i ladder_i scaled_i vcm ibias_i settle settle_boost rin_fast rin_slow
+ rf_sel0 rf_sel1 rf_sel2 rf_sel3 rf_sel4 bias_seg0 bias_seg1 bias_seg2 amp_i amp_i pin_i vdd vss output_amp
xamp_q ladder_q scaled_q vcm ibias_q settle settle_boost rin_fast rin_slow
+ rf_sel0 rf_sel1 rf_sel2 rf_sel3 rf_sel4 bias_seg0 bias_seg1 bias_seg2 amp_q amp_q pin_q vdd vss output_amp

* PIN LOADS
cpin_i pin_i 0 20p
cblock_i pin_i load1_i 100n
rseries_i load1_i load2_i 10k
relectrode_i load2_i load3_i 1k
rtissue_i load3_i 0 2k
ctissue_i load3_i 0 4.7n
cpin_q pin_q 0 20p
cblock_q pin_q load1_q 100n
rseries_q load1_q load2_q 10k
relectrode_q load2_q load3_q 1k
rtissue_q load3_q 0 2k
ctissue_q load3_q 0 4.7n

* SOLVER
* No KLU, because KLU breaks .noise. The nodesets start the bias core at its running
* voltages, as in the loop-gain bench, and the rest near vref/2.
.option gminsteps=0
.nodeset v(xbias.nbias)=0.32 v(xbias.pbias)={vdd - 0.5} v(xbias.vcasc)=0.6
.nodeset v(vcm)={vref/2} v(sum_i)={vref/2} v(sum_q)={vref/2} v(ladder_i)={vref/2} v(ladder_q)={vref/2}
.nodeset v(amp_i)={vref/2} v(amp_q)={vref/2} v(pin_i)={vref/2} v(pin_q)={vref/2}

.control
set filetype=ascii

* OPERATING POINT
op
let pin_dc_i_mv = 1e3*v(pin_i)
let pin_dc_q_mv = 1e3*v(pin_q)
let vcm_mv = 1e3*v(vcm)
print pin_dc_i_mv pin_dc_q_mv vcm_mv

* The signal is the nominal 200 mV peak fundamental, 141.4 mV rms.
let f0_khz = f0/1e3
print f0_khz
foreach channel i q
  * Density at f0, with every device's part written for the post script
  noise v(pin_$channel) vreference lin 1 $&f0 $&f0 1
  write noise_parts_{$channel}.raw
  let noise_f0_{$channel}_nv = 1e9*onoise_spectrum
  let snr_1hz_{$channel}_db = 20*log10(0.2/sqrt(2)/onoise_spectrum)
  print noise_f0_{$channel}_nv snr_1hz_{$channel}_db

  * A square-wave demodulator at f0 also takes in the noise near 3, 5, 7 and 9 f0, so
  * the wide figure runs to 10 f0. It starts at 1 kHz, below every one of those bands.
  noise v(pin_$channel) vreference dec 20 1k $&wide_stop
  let noise_1k_10f0_{$channel}_uv = 1e6*onoise_total
  print noise_1k_10f0_{$channel}_uv

  * Integrated over the 1 kHz band around f0
  noise v(pin_$channel) vreference lin 11 $&band_from $&band_to
  let snr_1khz_{$channel}_db = 20*log10(0.2/sqrt(2)/onoise_total)
  print snr_1khz_{$channel}_db
end
.endc
.end
