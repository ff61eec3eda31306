amp_dc_state: end points of both output amplifiers started from each rail

.include $ROOT/trim/codes.sp

* The extracted summer array fills in under the default sparse solver, so use KLU
.option klu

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
* The decoder's outputs after the settle window for one point. The runs below step point
* through the scaled pair, the 1 MHz pair and the highest bias code.
.param point = 6
vsettle settle vss 0
vsettle_boost settle_boost vss 0
vrin_fast rin_fast vss {vdd*(point >= 6)}
vrin_slow rin_slow vss {vdd*(point <= 5)}
vrf_sel0 rf_sel0 vss {vdd*(point <= 5)}
vrf_sel1 rf_sel1 vss {vdd*(point == 6)}
vrf_sel2 rf_sel2 vss {vdd*(point == 7)}
vrf_sel3 rf_sel3 vss {vdd*(point == 8)}
vrf_sel4 rf_sel4 vss {vdd*(point == 9)}
vbias_seg0 bias_seg0 vss {vdd*(point >= 7)}
vbias_seg1 bias_seg1 vss {vdd*(point >= 8)}
vbias_seg2 bias_seg2 vss {vdd*(point == 9)}
vfast_c0 fast_c0 vss {vdd*(point >= 6 && point <= 8)}
vfast_c1 fast_c1 vss {vdd*(point == 6 || point == 7)}
vfast_c2 fast_c2 vss {vdd*(point == 6)}
vslow_c0 slow_c0 vss {vdd*(point <= 4)}
vslow_c1 slow_c1 vss {vdd*(point <= 3)}
vslow_c2 slow_c2 vss {vdd*(point <= 2)}
vslow_c3 slow_c3 vss {vdd*(point <= 1)}
vslow_c4 slow_c4 vss {vdd*(point == 0)}

* CLOSED LOOPS
xamp_i ladder_i scaled_i vcm ibias_i settle settle_boost rin_fast rin_slow rf_sel0 rf_sel1 rf_sel2 rf_sel3 rf_sel4
+ bias_seg0 bias_seg1 bias_seg2 out_i out_i pin_i vdd vss output_amp
xamp_q ladder_q scaled_q vcm ibias_q settle settle_boost rin_fast rin_slow rf_sel0 rf_sel1 rf_sel2 rf_sel3 rf_sel4
+ bias_seg0 bias_seg1 bias_seg2 out_q out_q pin_q vdd vss output_amp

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

* RAIL STARTS
* Each output and its pin start at one rail with both output gates at the other, so
* that the output stage holds that rail. Every other node starts at 0 V, and the
* 100 nF capacitors start at the designed DC level of 1.25 vcm, their operating point.
.param start = {vdd}
.param level = {1.25*vref/2}
.ic v(out_i)={start} v(pin_i)={start} v(load1_i)={start - level}
.ic v(xamp_i.gp)={vdd - start} v(xamp_i.gn)={vdd - start}
.ic v(out_q)={start} v(pin_q)={start} v(load1_q)={start - level}
.ic v(xamp_q.gp)={vdd - start} v(xamp_q.gn)={vdd - start}

.control
save out_i out_q vcm
set spreads = ( )
set offsets = ( )
let supply_level = @vsupply[dc]
set supply = $&supply_level

* Cab starts at 0 V and relaxes through rhigh with up to 80 us (ss_cold, 1.32 V), so
* each start runs for 500 us and ends on the average of its last 20 us.
foreach point 0 6 9
  alterparam point = $point

  * START FROM VDD
  alterparam start = $supply
  reset
  tran 0.1u 500u 0 2u uic
  meas tran end_i avg v(out_i) from=480u to=500u
  meas tran end_q avg v(out_q) from=480u to=500u
  meas tran end_vcm avg v(vcm) from=480u to=500u
  set high_run = $curplot

  * START FROM GROUND
  alterparam start = 0
  reset
  tran 0.1u 500u 0 2u uic
  meas tran end_i avg v(out_i) from=480u to=500u
  meas tran end_q avg v(out_q) from=480u to=500u
  meas tran end_vcm avg v(vcm) from=480u to=500u
  set low_run = $curplot

  * END POINTS
  let end_i_from_vdd_mv = 1e3*{$high_run}.end_i
  let end_q_from_vdd_mv = 1e3*{$high_run}.end_q
  let end_i_from_ground_mv = 1e3*{$low_run}.end_i
  let end_q_from_ground_mv = 1e3*{$low_run}.end_q
  let level_from_vdd_mv = 1.25e3*{$high_run}.end_vcm
  let level_from_ground_mv = 1.25e3*{$low_run}.end_vcm
  print end_i_from_vdd_mv end_i_from_ground_mv end_q_from_vdd_mv end_q_from_ground_mv
  print level_from_vdd_mv level_from_ground_mv

  * SPREAD AND OFFSET OVER BOTH AMPLIFIERS
  let spread_i = abs(end_i_from_vdd_mv - end_i_from_ground_mv)
  let spread_q = abs(end_q_from_vdd_mv - end_q_from_ground_mv)
  let spread = max(spread_i, spread_q)
  compose point_offsets values abs(end_i_from_vdd_mv - level_from_vdd_mv) abs(end_q_from_vdd_mv - level_from_vdd_mv) abs(end_i_from_ground_mv - level_from_ground_mv) abs(end_q_from_ground_mv - level_from_ground_mv)
  let offset = vecmax(point_offsets)
  let rail_start_spread_p{$point}_mv = spread
  let rail_start_offset_p{$point}_mv = offset
  print rail_start_spread_p{$point}_mv rail_start_offset_p{$point}_mv
  set spreads = ( $spreads $&spread )
  set offsets = ( $offsets $&offset )
  destroy $high_run $low_run
end

* WORST OVER THE POINTS
compose spread_all values $spreads
compose offset_all values $offsets
let rail_start_spread_mv = vecmax(spread_all)
let rail_start_offset_mv = vecmax(offset_all)
print rail_start_spread_mv rail_start_offset_mv
.endc

.end
