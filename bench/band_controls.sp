* DECODED CONTROLS OF THE POINT
* The levels that the band decoder drives once the settle window has closed, for the
* AC and DC benches that hold no logic. Each comes through 2 kOhm, about a logic cell's
* output resistance.
vcontrol_settle control_settle 0 0
vcontrol_boost control_boost 0 0
vcontrol_rin_fast control_rin_fast 0 {vdd*(point >= 6)}
vcontrol_rin_slow control_rin_slow 0 {vdd*(point <= 5)}
vcontrol_rf_sel0 control_rf_sel0 0 {vdd*(point <= 5)}
vcontrol_rf_sel1 control_rf_sel1 0 {vdd*(point == 6)}
vcontrol_rf_sel2 control_rf_sel2 0 {vdd*(point == 7)}
vcontrol_rf_sel3 control_rf_sel3 0 {vdd*(point == 8)}
vcontrol_rf_sel4 control_rf_sel4 0 {vdd*(point == 9)}
vcontrol_bias_seg0 control_bias_seg0 0 {vdd*(point >= 7)}
vcontrol_bias_seg1 control_bias_seg1 0 {vdd*(point >= 8)}
vcontrol_bias_seg2 control_bias_seg2 0 {vdd*(point == 9)}
vcontrol_fast_c0 control_fast_c0 0 {vdd*(point >= 6)*(point <= 8)}
vcontrol_fast_c1 control_fast_c1 0 {vdd*(point >= 6)*(point <= 7)}
vcontrol_fast_c2 control_fast_c2 0 {vdd*(point == 6)}
vcontrol_slow_c0 control_slow_c0 0 {vdd*(point <= 4)}
vcontrol_slow_c1 control_slow_c1 0 {vdd*(point <= 3)}
vcontrol_slow_c2 control_slow_c2 0 {vdd*(point <= 2)}
vcontrol_slow_c3 control_slow_c3 0 {vdd*(point <= 1)}
vcontrol_slow_c4 control_slow_c4 0 {vdd*(point == 0)}
rcontrol_settle control_settle settle 2k
rcontrol_boost control_boost settle_boost 2k
rcontrol_rin_fast control_rin_fast rin_fast 2k
rcontrol_rin_slow control_rin_slow rin_slow 2k
rcontrol_rf_sel0 control_rf_sel0 rf_sel0 2k
rcontrol_rf_sel1 control_rf_sel1 rf_sel1 2k
rcontrol_rf_sel2 control_rf_sel2 rf_sel2 2k
rcontrol_rf_sel3 control_rf_sel3 rf_sel3 2k
rcontrol_rf_sel4 control_rf_sel4 rf_sel4 2k
rcontrol_bias_seg0 control_bias_seg0 bias_seg0 2k
rcontrol_bias_seg1 control_bias_seg1 bias_seg1 2k
rcontrol_bias_seg2 control_bias_seg2 bias_seg2 2k
rcontrol_fast_c0 control_fast_c0 fast_c0 2k
rcontrol_fast_c1 control_fast_c1 fast_c1 2k
rcontrol_fast_c2 control_fast_c2 fast_c2 2k
rcontrol_slow_c0 control_slow_c0 slow_c0 2k
rcontrol_slow_c1 control_slow_c1 slow_c1 2k
rcontrol_slow_c2 control_slow_c2 slow_c2 2k
rcontrol_slow_c3 control_slow_c3 slow_c3 2k
rcontrol_slow_c4 control_slow_c4 slow_c4 2k
