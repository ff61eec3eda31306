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

* CLOSED LOOPS
xamp_i ladder_i vcm ibias_i settle_i out_i out_i pin_i vdd vss output_amp
xamp_q ladder_q vcm ibias_q settle_q out_q out_q pin_q vdd vss output_amp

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
* 100 nF capacitors start at vcm, their operating point.
.param start = {vdd}
.ic v(out_i)={start} v(pin_i)={start} v(load1_i)={start - vref/2}
.ic v(xamp_i.gp)={vdd - start} v(xamp_i.gn)={vdd - start}
.ic v(out_q)={start} v(pin_q)={start} v(load1_q)={start - vref/2}
.ic v(xamp_q.gp)={vdd - start} v(xamp_q.gn)={vdd - start}

.control
save out_i out_q vcm

* Cab starts at 0 V and relaxes through rhigh with up to 62 us (ss_cold, 1.32 V), so
* each start runs for 500 us and ends on the average of its last 20 us.

* START FROM VDD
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
let vcm_from_vdd_mv = 1e3*{$high_run}.end_vcm
let vcm_from_ground_mv = 1e3*{$low_run}.end_vcm
print end_i_from_vdd_mv end_i_from_ground_mv end_q_from_vdd_mv end_q_from_ground_mv
print vcm_from_vdd_mv vcm_from_ground_mv

* SPREAD AND OFFSET OVER BOTH AMPLIFIERS
let spread_i = abs(end_i_from_vdd_mv - end_i_from_ground_mv)
let spread_q = abs(end_q_from_vdd_mv - end_q_from_ground_mv)
let rail_start_spread_mv = max(spread_i, spread_q)
compose offsets values abs(end_i_from_vdd_mv - vcm_from_vdd_mv) abs(end_q_from_vdd_mv - vcm_from_vdd_mv) abs(end_i_from_ground_mv - vcm_from_ground_mv) abs(end_q_from_ground_mv - vcm_from_ground_mv)
let rail_start_offset_mv = vecmax(offsets)
print rail_start_spread_mv rail_start_offset_mv
.endc

.end
