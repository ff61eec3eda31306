startup: bias and output stages after supply ramps of 1 us and 1 ms

* Four copies of the bias and both amplifiers, each on its own supplies. Each ramp
* drives one copy released at the ramp's end and one held copy. Every supply and the
* reference start at zero, and so does every 100 nF load capacitor.

* RAMPS
.param ramp_fast = 1u
.param ramp_slow = 1m
.param window = 1u

* The held copies release reset 1.5 us after the supply crosses 1.08 V, the bottom of
* its range, because a supply monitor can call it good that early. At 1.08 V
* (ss_cold) this is the ramp's end, and on a 1 ms ramp it comes before the end.
.param supply_low = 1.08
.param reset_hold = 1.5u
.param fall_fast = {ramp_fast*min(1, supply_low/vdd) + reset_hold + window}
.param fall_slow = {ramp_slow*min(1, supply_low/vdd) + reset_hold + window}

* FAST RAMP SUPPLIES (1 US)
vsupply_fast supply_fast 0 pwl(0 0 {ramp_fast} {vdd})
rsupply_fast supply_fast vdd_fast 0.5
vreference_fast reference_fast 0 pwl(0 0 {ramp_fast} {vref})
rreference_fast reference_fast vref_fast 1
creference_fast vref_fast 0 100n

* SLOW RAMP SUPPLIES (1 MS)
vsupply_slow supply_slow 0 pwl(0 0 {ramp_slow} {vdd})
rsupply_slow supply_slow vdd_slow 0.5
vreference_slow reference_slow 0 pwl(0 0 {ramp_slow} {vref})
rreference_slow reference_slow vref_slow 1
creference_slow vref_slow 0 100n

* HELD COPY SUPPLIES
vsupply_fast_held supply_fast_held 0 pwl(0 0 {ramp_fast} {vdd})
rsupply_fast_held supply_fast_held vdd_fast_held 0.5
vreference_fast_held reference_fast_held 0 pwl(0 0 {ramp_fast} {vref})
rreference_fast_held reference_fast_held vref_fast_held 1
creference_fast_held vref_fast_held 0 100n

vsupply_slow_held supply_slow_held 0 pwl(0 0 {ramp_slow} {vdd})
rsupply_slow_held supply_slow_held vdd_slow_held 0.5
vreference_slow_held reference_slow_held 0 pwl(0 0 {ramp_slow} {vref})
rreference_slow_held reference_slow_held vref_slow_held 1
creference_slow_held vref_slow_held 0 100n

* SETTLE INPUTS
* Each stands for the settle timer's output cell, which follows vdd while the supply
* ramps and falls a 1 us window after the ramp, as after a reset release.
vsettle_fast settle_source_fast 0 pwl(0 0 {ramp_fast} {vdd} {ramp_fast + window} {vdd} {ramp_fast + window + 1n} 0)
rsettle_fast settle_source_fast settle_fast 2k
vsettle_slow settle_source_slow 0 pwl(0 0 {ramp_slow} {vdd} {ramp_slow + window} {vdd} {ramp_slow + window + 1n} 0)
rsettle_slow settle_source_slow settle_slow 2k

* A held settle input that falls before the ramp's end stops at the supply's level then.
vsettle_fast_held settle_source_fast_held 0 pwl(0 0 {min(ramp_fast, fall_fast - 1n)} {vdd*min(1, fall_fast/ramp_fast)} {fall_fast} {vdd*min(1, fall_fast/ramp_fast)} {fall_fast + 1n} 0)
rsettle_fast_held settle_source_fast_held settle_fast_held 2k
vsettle_slow_held settle_source_slow_held 0 pwl(0 0 {min(ramp_slow, fall_slow - 1n)} {vdd*min(1, fall_slow/ramp_slow)} {fall_slow} {vdd*min(1, fall_slow/ramp_slow)} {fall_slow + 1n} 0)
rsettle_slow_held settle_source_slow_held settle_slow_held 2k

* PAIR CONTROLS
* The 1 MHz pair is selected by a static decoder output, which follows the supply, and
* its input switch closes as the settle window ends.
vselect_fast select_fast 0 pwl(0 0 {ramp_fast} {vdd})
vselect_slow select_slow 0 pwl(0 0 {ramp_slow} {vdd})
vrin_fast rin_source_fast 0 pwl(0 0 {ramp_fast + window} 0 {ramp_fast + window + 1n} {vdd})
rrin_fast rin_source_fast rin_fast 2k
vrin_slow rin_source_slow 0 pwl(0 0 {ramp_slow + window} 0 {ramp_slow + window + 1n} {vdd})
rrin_slow rin_source_slow rin_slow 2k
vrin_fast_held rin_source_fast_held 0 pwl(0 0 {fall_fast} 0 {fall_fast + 1n} {vdd})
rrin_fast_held rin_source_fast_held rin_fast_held 2k
vrin_slow_held rin_source_slow_held 0 pwl(0 0 {fall_slow} 0 {fall_slow + 1n} {vdd})
rrin_slow_held rin_source_slow_held rin_slow_held 2k

* FAST COPY
xbias_fast ibias_i_fast ibias_q_fast vcm_fast vdd_fast vref_fast 0 bias_gen
vbias_i_fast amp_bias_i_fast ibias_i_fast 0
vbias_q_fast amp_bias_q_fast ibias_q_fast 0

* Each ladder stand-in is its DC source resistance (summer, R2 and R3) from vref/2.
rhalf_top_fast vref_fast half_fast 20k
rhalf_bottom_fast half_fast 0 20k
rladder_i_fast half_fast ladder_i_fast 24k
rladder_q_fast half_fast ladder_q_fast 24k

vamp_i_fast vdd_fast amp_vdd_i_fast 0
vamp_q_fast vdd_fast amp_vdd_q_fast 0
xamp_i_fast ladder_i_fast ladder_i_fast vcm_fast amp_bias_i_fast settle_fast 0 rin_fast 0
+ 0 select_fast 0 0 0 0 0 0 out_i_fast out_i_fast pin_i_fast amp_vdd_i_fast 0 output_amp
xamp_q_fast ladder_q_fast ladder_q_fast vcm_fast amp_bias_q_fast settle_fast 0 rin_fast 0
+ 0 select_fast 0 0 0 0 0 0 out_q_fast out_q_fast pin_q_fast amp_vdd_q_fast 0 output_amp

vpin_i_fast pin_i_fast load_i_fast 0
cpin_i_fast load_i_fast 0 20p
cblock_i_fast load_i_fast series_i_fast 100n ic=0
rseries_i_fast series_i_fast electrode_i_fast 10k
relectrode_i_fast electrode_i_fast tissue_i_fast 1k
rtissue_i_fast tissue_i_fast 0 2k
ctissue_i_fast tissue_i_fast 0 4.7n

vpin_q_fast pin_q_fast load_q_fast 0
cpin_q_fast load_q_fast 0 20p
cblock_q_fast load_q_fast series_q_fast 100n ic=0
rseries_q_fast series_q_fast electrode_q_fast 10k
relectrode_q_fast electrode_q_fast tissue_q_fast 1k
rtissue_q_fast tissue_q_fast 0 2k
ctissue_q_fast tissue_q_fast 0 4.7n

* SLOW COPY
xbias_slow ibias_i_slow ibias_q_slow vcm_slow vdd_slow vref_slow 0 bias_gen
vbias_i_slow amp_bias_i_slow ibias_i_slow 0
vbias_q_slow amp_bias_q_slow ibias_q_slow 0

rhalf_top_slow vref_slow half_slow 20k
rhalf_bottom_slow half_slow 0 20k
rladder_i_slow half_slow ladder_i_slow 24k
rladder_q_slow half_slow ladder_q_slow 24k

vamp_i_slow vdd_slow amp_vdd_i_slow 0
vamp_q_slow vdd_slow amp_vdd_q_slow 0
xamp_i_slow ladder_i_slow ladder_i_slow vcm_slow amp_bias_i_slow settle_slow 0 rin_slow 0
+ 0 select_slow 0 0 0 0 0 0 out_i_slow out_i_slow pin_i_slow amp_vdd_i_slow 0 output_amp
xamp_q_slow ladder_q_slow ladder_q_slow vcm_slow amp_bias_q_slow settle_slow 0 rin_slow 0
+ 0 select_slow 0 0 0 0 0 0 out_q_slow out_q_slow pin_q_slow amp_vdd_q_slow 0 output_amp

vpin_i_slow pin_i_slow load_i_slow 0
cpin_i_slow load_i_slow 0 20p
cblock_i_slow load_i_slow series_i_slow 100n ic=0
rseries_i_slow series_i_slow electrode_i_slow 10k
relectrode_i_slow electrode_i_slow tissue_i_slow 1k
rtissue_i_slow tissue_i_slow 0 2k
ctissue_i_slow tissue_i_slow 0 4.7n

vpin_q_slow pin_q_slow load_q_slow 0
cpin_q_slow load_q_slow 0 20p
cblock_q_slow load_q_slow series_q_slow 100n ic=0
rseries_q_slow series_q_slow electrode_q_slow 10k
relectrode_q_slow electrode_q_slow tissue_q_slow 1k
rtissue_q_slow tissue_q_slow 0 2k
ctissue_q_slow tissue_q_slow 0 4.7n

* FAST HELD COPY
xbias_fast_held ibias_i_fast_held ibias_q_fast_held vcm_fast_held vdd_fast_held vref_fast_held 0 bias_gen
vbias_i_fast_held amp_bias_i_fast_held ibias_i_fast_held 0
vbias_q_fast_held amp_bias_q_fast_held ibias_q_fast_held 0

rhalf_top_fast_held vref_fast_held half_fast_held 20k
rhalf_bottom_fast_held half_fast_held 0 20k
rladder_i_fast_held half_fast_held ladder_i_fast_held 24k
rladder_q_fast_held half_fast_held ladder_q_fast_held 24k

vamp_i_fast_held vdd_fast_held amp_vdd_i_fast_held 0
vamp_q_fast_held vdd_fast_held amp_vdd_q_fast_held 0
xamp_i_fast_held ladder_i_fast_held ladder_i_fast_held vcm_fast_held amp_bias_i_fast_held settle_fast_held 0 rin_fast_held 0
+ 0 select_fast 0 0 0 0 0 0 out_i_fast_held out_i_fast_held pin_i_fast_held amp_vdd_i_fast_held 0 output_amp
xamp_q_fast_held ladder_q_fast_held ladder_q_fast_held vcm_fast_held amp_bias_q_fast_held settle_fast_held 0 rin_fast_held 0
+ 0 select_fast 0 0 0 0 0 0 out_q_fast_held out_q_fast_held pin_q_fast_held amp_vdd_q_fast_held 0 output_amp

vpin_i_fast_held pin_i_fast_held load_i_fast_held 0
cpin_i_fast_held load_i_fast_held 0 20p
cblock_i_fast_held load_i_fast_held series_i_fast_held 100n ic=0
rseries_i_fast_held series_i_fast_held electrode_i_fast_held 10k
relectrode_i_fast_held electrode_i_fast_held tissue_i_fast_held 1k
rtissue_i_fast_held tissue_i_fast_held 0 2k
ctissue_i_fast_held tissue_i_fast_held 0 4.7n

vpin_q_fast_held pin_q_fast_held load_q_fast_held 0
cpin_q_fast_held load_q_fast_held 0 20p
cblock_q_fast_held load_q_fast_held series_q_fast_held 100n ic=0
rseries_q_fast_held series_q_fast_held electrode_q_fast_held 10k
relectrode_q_fast_held electrode_q_fast_held tissue_q_fast_held 1k
rtissue_q_fast_held tissue_q_fast_held 0 2k
ctissue_q_fast_held tissue_q_fast_held 0 4.7n

* SLOW HELD COPY
xbias_slow_held ibias_i_slow_held ibias_q_slow_held vcm_slow_held vdd_slow_held vref_slow_held 0 bias_gen
vbias_i_slow_held amp_bias_i_slow_held ibias_i_slow_held 0
vbias_q_slow_held amp_bias_q_slow_held ibias_q_slow_held 0

rhalf_top_slow_held vref_slow_held half_slow_held 20k
rhalf_bottom_slow_held half_slow_held 0 20k
rladder_i_slow_held half_slow_held ladder_i_slow_held 24k
rladder_q_slow_held half_slow_held ladder_q_slow_held 24k

vamp_i_slow_held vdd_slow_held amp_vdd_i_slow_held 0
vamp_q_slow_held vdd_slow_held amp_vdd_q_slow_held 0
xamp_i_slow_held ladder_i_slow_held ladder_i_slow_held vcm_slow_held amp_bias_i_slow_held settle_slow_held 0 rin_slow_held 0
+ 0 select_slow 0 0 0 0 0 0 out_i_slow_held out_i_slow_held pin_i_slow_held amp_vdd_i_slow_held 0 output_amp
xamp_q_slow_held ladder_q_slow_held ladder_q_slow_held vcm_slow_held amp_bias_q_slow_held settle_slow_held 0 rin_slow_held 0
+ 0 select_slow 0 0 0 0 0 0 out_q_slow_held out_q_slow_held pin_q_slow_held amp_vdd_q_slow_held 0 output_amp

vpin_i_slow_held pin_i_slow_held load_i_slow_held 0
cpin_i_slow_held load_i_slow_held 0 20p
cblock_i_slow_held load_i_slow_held series_i_slow_held 100n ic=0
rseries_i_slow_held series_i_slow_held electrode_i_slow_held 10k
relectrode_i_slow_held electrode_i_slow_held tissue_i_slow_held 1k
rtissue_i_slow_held tissue_i_slow_held 0 2k
ctissue_i_slow_held tissue_i_slow_held 0 4.7n

vpin_q_slow_held pin_q_slow_held load_q_slow_held 0
cpin_q_slow_held load_q_slow_held 0 20p
cblock_q_slow_held load_q_slow_held series_q_slow_held 100n ic=0
rseries_q_slow_held series_q_slow_held electrode_q_slow_held 10k
relectrode_q_slow_held electrode_q_slow_held tissue_q_slow_held 1k
rtissue_q_slow_held tissue_q_slow_held 0 2k
ctissue_q_slow_held tissue_q_slow_held 0 4.7n

.control
save vbias_i_fast#branch vbias_q_fast#branch vbias_i_slow#branch vbias_q_slow#branch
+ vamp_i_fast#branch vamp_q_fast#branch vamp_i_slow#branch vamp_q_slow#branch
+ vpin_i_fast#branch vpin_q_fast#branch vpin_i_slow#branch vpin_q_slow#branch
+ vamp_i_fast_held#branch vamp_q_fast_held#branch vamp_i_slow_held#branch vamp_q_slow_held#branch
+ vpin_i_fast_held#branch vpin_q_fast_held#branch vpin_i_slow_held#branch vpin_q_slow_held#branch

* Steps of at most 0.5 us bound the error of a settling time, and 0.3 ms after the
* slow ramp every current is within 0.2% of its value at 4 ms (ss_cold)
tran 0.1u 1.3m 0 0.5u uic

* FINAL VALUES
meas tran ibias_i_fast_end avg i(vbias_i_fast) from=1.28m to=1.3m
meas tran ibias_q_fast_end avg i(vbias_q_fast) from=1.28m to=1.3m
meas tran ibias_i_slow_end avg i(vbias_i_slow) from=1.28m to=1.3m
meas tran ibias_q_slow_end avg i(vbias_q_slow) from=1.28m to=1.3m
let iref_ua = 1e6*min(min(ibias_i_fast_end, ibias_q_fast_end), min(ibias_i_slow_end, ibias_q_slow_end))
print iref_ua

* The 100 nF loads still charge through 13 kOhm (1.3 ms) at the end of the run, so the
* current delivered to each pin is taken off its amplifier's supply current.
let quiescent_i_fast = i(vamp_i_fast) - i(vpin_i_fast)
let quiescent_q_fast = i(vamp_q_fast) - i(vpin_q_fast)
let quiescent_i_slow = i(vamp_i_slow) - i(vpin_i_slow)
let quiescent_q_slow = i(vamp_q_slow) - i(vpin_q_slow)
meas tran iamp_i_fast_end avg quiescent_i_fast from=1.28m to=1.3m
meas tran iamp_q_fast_end avg quiescent_q_fast from=1.28m to=1.3m
meas tran iamp_i_slow_end avg quiescent_i_slow from=1.28m to=1.3m
meas tran iamp_q_slow_end avg quiescent_q_slow from=1.28m to=1.3m
let iamp_1us_ua = 1e6*max(iamp_i_fast_end, iamp_q_fast_end)
let iamp_1ms_ua = 1e6*max(iamp_i_slow_end, iamp_q_slow_end)
print iamp_1us_ua iamp_1ms_ua

* SETTLING FROM THE END OF EACH RAMP
* Last time outside 10% of the final value, or zero where that was before the ramp's end
let outside_i_fast = abs(quiescent_i_fast - iamp_i_fast_end) gt 0.1*iamp_i_fast_end
let outside_q_fast = abs(quiescent_q_fast - iamp_q_fast_end) gt 0.1*iamp_q_fast_end
let outside_i_slow = abs(quiescent_i_slow - iamp_i_slow_end) gt 0.1*iamp_i_slow_end
let outside_q_slow = abs(quiescent_q_slow - iamp_q_slow_end) gt 0.1*iamp_q_slow_end
let last_fast = max(vecmax(time*outside_i_fast), vecmax(time*outside_q_fast))
let last_slow = max(vecmax(time*outside_i_slow), vecmax(time*outside_q_slow))
let amp_settle_1us_us = 1e6*max(last_fast - 1u, 0)
let amp_settle_1ms_us = 1e6*max(last_slow - 1m, 0)
print amp_settle_1us_us amp_settle_1ms_us

* SETTLING WITH RESET HELD
* Counted from the ramp's end like the case above, each against its own final value
let quiescent_i_fast_held = i(vamp_i_fast_held) - i(vpin_i_fast_held)
let quiescent_q_fast_held = i(vamp_q_fast_held) - i(vpin_q_fast_held)
let quiescent_i_slow_held = i(vamp_i_slow_held) - i(vpin_i_slow_held)
let quiescent_q_slow_held = i(vamp_q_slow_held) - i(vpin_q_slow_held)
meas tran iamp_i_fast_held_end avg quiescent_i_fast_held from=1.28m to=1.3m
meas tran iamp_q_fast_held_end avg quiescent_q_fast_held from=1.28m to=1.3m
meas tran iamp_i_slow_held_end avg quiescent_i_slow_held from=1.28m to=1.3m
meas tran iamp_q_slow_held_end avg quiescent_q_slow_held from=1.28m to=1.3m
let outside_i_fast_held = abs(quiescent_i_fast_held - iamp_i_fast_held_end) gt 0.1*iamp_i_fast_held_end
let outside_q_fast_held = abs(quiescent_q_fast_held - iamp_q_fast_held_end) gt 0.1*iamp_q_fast_held_end
let outside_i_slow_held = abs(quiescent_i_slow_held - iamp_i_slow_held_end) gt 0.1*iamp_i_slow_held_end
let outside_q_slow_held = abs(quiescent_q_slow_held - iamp_q_slow_held_end) gt 0.1*iamp_q_slow_held_end
let last_fast_held = max(vecmax(time*outside_i_fast_held), vecmax(time*outside_q_fast_held))
let last_slow_held = max(vecmax(time*outside_i_slow_held), vecmax(time*outside_q_slow_held))
let amp_settle_1us_held_us = 1e6*max(last_fast_held - 1u, 0)
let amp_settle_1ms_held_us = 1e6*max(last_slow_held - 1m, 0)
print amp_settle_1us_held_us amp_settle_1ms_held_us

* PEAK CURRENT AFTER EACH RAMP
meas tran ipeak_i_fast max quiescent_i_fast from=1u to=1.3m
meas tran ipeak_q_fast max quiescent_q_fast from=1u to=1.3m
meas tran ipeak_i_slow max quiescent_i_slow from=1m to=1.3m
meas tran ipeak_q_slow max quiescent_q_slow from=1m to=1.3m
let ipeak_1us_ua = 1e6*max(ipeak_i_fast, ipeak_q_fast)
let ipeak_1ms_ua = 1e6*max(ipeak_i_slow, ipeak_q_slow)
print ipeak_1us_ua ipeak_1ms_ua
.endc

.end
