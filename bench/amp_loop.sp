amp_loop: loop gain of both output amplifiers by the Tian method

.include $ROOT/trim/codes.sp

* SUPPLIES
vsupply vdd_s 0 {vdd}
rsupply vdd_s vdd 0.5
rground vss 0 0.5
vreference vref_s 0 {vref}
rreference vref_s vref 0.5

* BIAS
xbias ibias_i ibias_q vcm vdd vref vss bias_gen

* SUMMER WITH TAPS HELD AT MID-RAIL
vtaps taps vss {vref/2}
xsummer taps taps taps taps taps taps taps taps taps taps taps taps taps taps sum_i sum_q vss summer_array

* LADDERS
xladder_i sum_i ladder_i trim0 trim1 trim2 trim3 vss rc_ladder
xladder_q sum_q ladder_q trim0 trim1 trim2 trim3 vss rc_ladder
vtrim0 trim0 vss {vdd*trim_bit0}
vtrim1 trim1 vss {vdd*trim_bit1}
vtrim2 trim2 vss {vdd*trim_bit2}
vtrim3 trim3 vss {vdd*trim_bit3}

* SETTLE SWITCHES OFF
vsettle settle vss 0
rsettle_i settle settle_i 2k
rsettle_q settle settle_q 2k

* AMPLIFIERS WITH THE LOOPS BROKEN AT OUT
xamp_i ladder_i vcm ibias_i settle_i amp_i fb_i pin_i vdd vss output_amp
vinject_i amp_i fb_i dc 0 ac 0
iinject_i 0 amp_i dc 0 ac 0
xamp_q ladder_q vcm ibias_q settle_q amp_q fb_q pin_q vdd vss output_amp
vinject_q amp_q fb_q dc 0 ac 0
iinject_q 0 amp_q dc 0 ac 0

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
* Gmin stepping takes minutes at ss_cold, so the operating point goes straight to source
* stepping. From a cold start that passes the beta multiplier through its zero-current
* state and fails at ss_cold and 1.32 V, and the transient fallback then returns a false
* point with pbias above vdd. The nodesets start the bias core at its running voltages.
* KLU, because the extracted summer array fills in under the default sparse solver
.option klu gminsteps=0
.nodeset v(xbias.nbias)=0.32 v(xbias.pbias)={vdd - 0.5} v(xbias.vcasc)=0.6

.control
save amp_i amp_q vcm vinject_i#branch vinject_q#branch

* DC OFFSET FROM VCM
op
let dc_offset_i_mv = 1e3*(v(amp_i) - v(vcm))
let dc_offset_q_mv = 1e3*(v(amp_q) - v(vcm))
let dc_offset_mv = max(abs(dc_offset_i_mv), abs(dc_offset_q_mv))
print dc_offset_i_mv dc_offset_q_mv dc_offset_mv

* Two runs per amplifier, voltage then current injection, the other loop closed
foreach channel i q
  alter vinject_$channel acmag=1
  ac dec 50 100 1e9
  set voltage_run = $curplot
  alter vinject_$channel acmag=0
  alter iinject_$channel acmag=1
  ac dec 50 100 1e9
  set current_run = $curplot
  alter iinject_$channel acmag=0

  * Return ratio, positive real at low frequency for negative feedback
  let av = {$voltage_run}.v(amp_$channel)
  let iv = {$voltage_run}.i(vinject_$channel)
  let ai = {$current_run}.v(amp_$channel)
  let ii = {$current_run}.i(vinject_$channel)
  let loop = -1/(1-1/(2*(iv*ai - av*ii) + av + ii))
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  settype notype loop_mag loop_phase

  * LOOP GAIN DATA FOR THE PLOTS
  set wr_singlescale
  set wr_vecnames
  wrdata loop_{$channel}.txt loop_mag loop_phase

  meas ac ugf when loop_mag=1 fall=1
  meas ac phase_at_ugf find loop_phase when loop_mag=1 fall=1
  meas ac gain_2mhz find loop_mag at=2e6
  meas ac phase_start find loop_phase at=1e3
  let pm_{$channel}_deg = 180 + phase_at_ugf - 360*floor((phase_start+180)/360)
  let ugf_{$channel}_mhz = ugf/1e6
  let loop_gain_2mhz_$channel = gain_2mhz
  print pm_{$channel}_deg ugf_{$channel}_mhz loop_gain_2mhz_$channel
  let pm = pm_{$channel}_deg
  let gain = loop_gain_2mhz_$channel
  set pm_$channel = $&pm
  set gain_$channel = $&gain
  unlet ugf phase_at_ugf gain_2mhz phase_start
end

* Worse of the two amplifiers
compose pm_both values $pm_i $pm_q
compose gain_both values $gain_i $gain_q
let pm_deg = vecmin(pm_both)
let loop_gain_2mhz = vecmin(gain_both)
print pm_deg loop_gain_2mhz
.endc
.end
