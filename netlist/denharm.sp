.subckt denharm clk rst_n trim0 trim1 trim2 trim3 band0 band1 band2 band3 out_i out_q vdd vref vss

* PHASES AND BAND CONTROLS
xcounter clkb rst_n band0 band1 band2 band3 phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 settle settle_boost rin_fast rin_slow
+ rf_sel0 rf_sel1 rf_sel2 rf_sel3 rf_sel4 bias_seg0 bias_seg1 bias_seg2
+ fast_c0 fast_c1 fast_c2 slow_c0 slow_c1 slow_c2 slow_c3 slow_c4 vdd vss johnson_counter

xdrivers clk rst_n phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 clkb
+ tap_i0 tap_i1 tap_i2 tap_i3 tap_i4 tap_i5 tap_i6
+ tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6 vdd vref vss square_drivers

* SUMMERS AND LADDERS
xsummer tap_i0 tap_i1 tap_i2 tap_i3 tap_i4 tap_i5 tap_i6
+ tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6 sum_i sum_q vss summer_array

xladder_i sum_i ladder_i trim0 trim1 trim2 trim3 fast_c0 fast_c1 fast_c2 vss rc_ladder
xladder_q sum_q ladder_q trim0 trim1 trim2 trim3 fast_c0 fast_c1 fast_c2 vss rc_ladder
xscaled_i sum_i scaled_i trim0 trim1 trim2 trim3 rf_sel0 slow_c0 slow_c1 slow_c2 slow_c3 slow_c4 vss rc_ladder_scaled
xscaled_q sum_q scaled_q trim0 trim1 trim2 trim3 rf_sel0 slow_c0 slow_c1 slow_c2 slow_c3 slow_c4 vss rc_ladder_scaled

* BIAS AND AMPLIFIERS
xbias ibias_i ibias_q vcm vdd vref vss bias_gen

* out and fb share one net here; the stability bench breaks the loop between them
xamp_i ladder_i scaled_i vcm ibias_i settle settle_boost rin_fast rin_slow
+ rf_sel0 rf_sel1 rf_sel2 rf_sel3 rf_sel4 bias_seg0 bias_seg1 bias_seg2 amp_i amp_i out_i vdd vss output_amp
xamp_q ladder_q scaled_q vcm ibias_q settle settle_boost rin_fast rin_slow
+ rf_sel0 rf_sel1 rf_sel2 rf_sel3 rf_sel4 bias_seg0 bias_seg1 bias_seg2 amp_q amp_q out_q vdd vss output_amp

.ends denharm
