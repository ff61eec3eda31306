amp_loop: loop gain of both output amplifiers by the Tian method at every point of the frequency plan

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
xladder_i sum_i ladder_i trim0 trim1 trim2 trim3 fast_c0 fast_c1 fast_c2 vss rc_ladder
xladder_q sum_q ladder_q trim0 trim1 trim2 trim3 fast_c0 fast_c1 fast_c2 vss rc_ladder
xscaled_i sum_i scaled_i trim0 trim1 trim2 trim3 rf_sel0 slow_c0 slow_c1 slow_c2 slow_c3 slow_c4 vss rc_ladder_scaled
xscaled_q sum_q scaled_q trim0 trim1 trim2 trim3 rf_sel0 slow_c0 slow_c1 slow_c2 slow_c3 slow_c4 vss rc_ladder_scaled
vtrim0 trim0 vss {vdd*trim_bit0}
vtrim1 trim1 vss {vdd*trim_bit1}
vtrim2 trim2 vss {vdd*trim_bit2}
vtrim3 trim3 vss {vdd*trim_bit3}

* BAND CONTROLS
* The decoder's outputs after the settle window, set for each point in the loop below
vsettle settle vss 0
vsettle_boost settle_boost vss 0
vrin_fast rin_fast vss 0
vrin_slow rin_slow vss 0
vrf_sel0 rf_sel0 vss 0
vrf_sel1 rf_sel1 vss 0
vrf_sel2 rf_sel2 vss 0
vrf_sel3 rf_sel3 vss 0
vrf_sel4 rf_sel4 vss 0
vbias_seg0 bias_seg0 vss 0
vbias_seg1 bias_seg1 vss 0
vbias_seg2 bias_seg2 vss 0
vfast_c0 fast_c0 vss 0
vfast_c1 fast_c1 vss 0
vfast_c2 fast_c2 vss 0
vslow_c0 slow_c0 vss 0
vslow_c1 slow_c1 vss 0
vslow_c2 slow_c2 vss 0
vslow_c3 slow_c3 vss 0
vslow_c4 slow_c4 vss 0

* AMPLIFIERS WITH THE LOOPS BROKEN AT OUT
xamp_i ladder_i scaled_i vcm ibias_i settle settle_boost rin_fast rin_slow rf_sel0 rf_sel1 rf_sel2 rf_sel3 rf_sel4
+ bias_seg0 bias_seg1 bias_seg2 amp_i fb_i pin_i vdd vss output_amp
vinject_i amp_i fb_i dc 0 ac 0
iinject_i 0 amp_i dc 0 ac 0
xamp_q ladder_q scaled_q vcm ibias_q settle settle_boost rin_fast rin_slow rf_sel0 rf_sel1 rf_sel2 rf_sel3 rf_sel4
+ bias_seg0 bias_seg1 bias_seg2 amp_q fb_q pin_q vdd vss output_amp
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
* point with pbias above vdd. The nodesets start the bias core and both loops at their
* running voltages. Without the loop nodesets the first Newton pass from the bias alone
* failed at ss_cold at points 8 and 9, and the fallback left Cab off its DC charge. The
* replica level moves by 0.1 V over the process corners, and a guess 50 mV off failed
* the same way, so it follows process_index.
* KLU, because the extracted summer array fills in under the default sparse solver
.option klu gminsteps=0
.param replica = {0.345 + 0.05*(process_index == 1) - 0.05*(process_index == 2)}
.nodeset v(xbias.nbias)=0.32 v(xbias.pbias)={vdd - 0.5} v(xbias.vcasc)=0.6
.nodeset v(ibias_i)={vdd - 0.6} v(ibias_q)={vdd - 0.6} v(vcm)={vref/2} v(taps)={vref/2}
.nodeset v(sum_i)={vref/2} v(ladder_i)={vref/2} v(scaled_i)={vref/2}
.nodeset v(sum_q)={vref/2} v(ladder_q)={vref/2} v(scaled_q)={vref/2}
.nodeset v(amp_i)={1.25*vref/2} v(fb_i)={1.25*vref/2} v(pin_i)={1.25*vref/2} v(xamp_i.inn)={vref/2}
.nodeset v(amp_q)={1.25*vref/2} v(fb_q)={1.25*vref/2} v(pin_q)={1.25*vref/2} v(xamp_q.inn)={vref/2}
.nodeset v(xamp_i.gp)={vdd - 0.5} v(xamp_i.mir)={vdd - 0.5} v(xamp_i.gn)={replica} v(xamp_i.nrep)={replica}
.nodeset v(xamp_q.gp)={vdd - 0.5} v(xamp_q.mir)={vdd - 0.5} v(xamp_q.gn)={replica} v(xamp_q.nrep)={replica}
.nodeset v(xamp_i.foldl)=0.2 v(xamp_i.foldr)=0.2 v(xamp_q.foldl)=0.2 v(xamp_q.foldr)=0.2

.control
save amp_i amp_q vcm vinject_i#branch vinject_q#branch
let supply_level = @vsupply[dc]
set supply = $&supply_level
set wr_singlescale
set wr_vecnames
set frequencies = ( 10e3 20e3 50e3 100e3 200e3 500e3 1e6 2e6 5e6 10e6 )

* Every pair's shift resistor is 4 Rf, so the output rests at 1.25 vcm
set dc_ratio = 1.25
set margins = ( )
set gains = ( )
set offsets = ( )

foreach point 0 1 2 3 4 5 6 7 8 9
  * DECODER
  let level = $supply*($point >= 6)
  alter vrin_fast dc = $&level
  let level = $supply*($point <= 5)
  alter vrin_slow dc = $&level
  alter vrf_sel0 dc = $&level
  let level = $supply*($point = 6)
  alter vrf_sel1 dc = $&level
  alter vfast_c2 dc = $&level
  let level = $supply*($point = 7)
  alter vrf_sel2 dc = $&level
  let level = $supply*($point = 8)
  alter vrf_sel3 dc = $&level
  let level = $supply*($point = 9)
  alter vrf_sel4 dc = $&level
  alter vbias_seg2 dc = $&level
  let level = $supply*($point >= 7)
  alter vbias_seg0 dc = $&level
  let level = $supply*($point >= 8)
  alter vbias_seg1 dc = $&level
  let level = $supply*($point >= 6 and $point <= 8)
  alter vfast_c0 dc = $&level
  let level = $supply*($point = 6 or $point = 7)
  alter vfast_c1 dc = $&level
  let level = $supply*($point <= 4)
  alter vslow_c0 dc = $&level
  let level = $supply*($point <= 3)
  alter vslow_c1 dc = $&level
  let level = $supply*($point <= 2)
  alter vslow_c2 dc = $&level
  let level = $supply*($point <= 1)
  alter vslow_c3 dc = $&level
  let level = $supply*($point = 0)
  alter vslow_c4 dc = $&level
  let index = $point + 1

  * DC OFFSET FROM THE DESIGNED LEVEL
  op
  let offset_i = 1e3*(v(amp_i) - $dc_ratio*v(vcm))
  let offset_q = 1e3*(v(amp_q) - $dc_ratio*v(vcm))
  let offset = max(abs(offset_i), abs(offset_q))
  print offset_i offset_q
  set offset = $&offset
  set offsets = ( $offsets $&offset )
  set f0 = $frequencies[$&index]
  let twice = 2*$f0
  set twice_f0 = $&twice

  * Two runs per amplifier, voltage then current injection, the other loop closed
  foreach channel i q
    alter vinject_$channel acmag=1
    ac dec 15 1e3 2e9
    set voltage_run = $curplot
    alter vinject_$channel acmag=0
    alter iinject_$channel acmag=1
    ac dec 15 1e3 2e9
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
    wrdata loop_p{$point}_{$channel}.txt loop_mag loop_phase

    * A failed meas keeps the value it finds, so each starts from a value that fails
    let ugf_first = 0
    let ugf_last = 0
    let phase_first = -1e3
    let phase_last = -1e3
    let gain_twice_f0 = 0
    meas ac ugf_first when loop_mag=1 fall=1
    meas ac phase_first find loop_phase when loop_mag=1 fall=1
    meas ac ugf_last when loop_mag=1 fall=last
    meas ac phase_last find loop_phase when loop_mag=1 fall=last
    meas ac gain_twice_f0 find loop_mag at=$twice_f0
    meas ac phase_start find loop_phase at=1e3
    let turn = 360*floor((phase_start+180)/360)
    let margin = 180 + min(phase_first, phase_last) - turn
    print margin ugf_first ugf_last gain_twice_f0
    set margin_$channel = $&margin
    set gain_$channel = $&gain_twice_f0
    if $point = 6
      * Figures and data of the 1 MHz point as the datasheet plots read them
      meas ac gain_2mhz find loop_mag at=2e6
      let pm_{$channel}_deg = 180 + phase_first - turn
      let loop_gain_2mhz_$channel = gain_2mhz
      print pm_{$channel}_deg loop_gain_2mhz_$channel
      wrdata loop_{$channel}.txt loop_mag loop_phase
    end
    destroy $voltage_run $current_run
  end

  * WORSE OF THE TWO AMPLIFIERS
  compose margin_both values $margin_i $margin_q
  compose gain_both values $gain_i $gain_q
  let margin_worse = vecmin(margin_both)
  let gain_worse = vecmin(gain_both)
  let pm_p{$point}_deg = margin_worse
  let loop_gain_2f0_p{$point} = gain_worse
  let dc_offset_p{$point}_mv = $offset
  print pm_p{$point}_deg loop_gain_2f0_p{$point} dc_offset_p{$point}_mv
  set margins = ( $margins $&margin_worse )
  set gains = ( $gains $&gain_worse )
  if $point = 6
    let pm_deg = margin_worse
    let loop_gain_2mhz = gain_worse
    print pm_deg loop_gain_2mhz
  end
end

* WORST OVER EVERY POINT AND BOTH AMPLIFIERS
compose margin_all values $margins
compose gain_all values $gains
compose offset_all values $offsets
let pm_worst_deg = vecmin(margin_all)
let loop_gain_2f0_worst = vecmin(gain_all)
let dc_offset_mv = vecmax(offset_all)
print pm_worst_deg loop_gain_2f0_worst dc_offset_mv
.endc
.end
