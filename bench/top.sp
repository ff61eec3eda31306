denharm top: whole circuit on transistors with the counter and the pin loads
.include $ROOT/bench/top_circuit.sp

* RUN LENGTH
* One analysed period after the settle window and its lead-in. The step limit between
* clock edges follows the clock, down to 8 ns at 1 MHz and above.
.csparam f0 = {f0}
.csparam window_start = {window_start}
.csparam window_stop = {window_stop}
.csparam print_step = {tclk/250}
.csparam probe_start = {window_start - tclk/250}
.csparam probe_stop = {window_stop - tclk/250}
.csparam step_limit = {max(8e-9, tclk/16)}

.control
* The reset is released within the first clock and the settle window closes 16, 32 or
* 48 clocks later. At 1 MHz the analysed period is 1.575 to 2.575 us, where the long
* runs show every harmonic within -90 dBc of its value 62 us later.
save out_i out_q vdd_src vref_src vvdd#branch vvref#branch xdut.xamp_i.gn xdut.xamp_q.gn xdut.settle

* The step schedule in top_circuit.sp keeps the step short at the clock edges.
tran $&print_step $&window_stop 0 $&step_limit

* POINT
let f0_khz = f0 / 1e3
print f0_khz
echo "f0_hz $&f0" > plan.txt

* SETTLE WINDOW END
meas tran settle_end when v(xdut.settle)=0.5 fall=1
let settle_end_us = settle_end * 1e6
let lead_in_us = (window_start - settle_end) * 1e6
print settle_end_us lead_in_us

* POWER OVER THE WINDOW
meas tran idd_avg avg i(vvdd) from=$&window_start to=$&window_stop
meas tran iref_avg avg i(vvref) from=$&window_start to=$&window_stop
let power_mw = -(idd_avg * v(vdd_src)[0] + iref_avg * v(vref_src)[0]) * 1e3
let idd_ua = -idd_avg * 1e6
let iref_ua = -iref_avg * 1e6
print power_mw idd_ua iref_ua

* SETTLING OVER THE WINDOW
* Both ends of the period fall at the same clock phase, so a settled circuit returns
* to the same gate and pin voltages and what is left is the drift over one period.
* They are read one print step early, since the last point can fall short of the stop.
meas tran gate_i_start find v(xdut.xamp_i.gn) at=$&probe_start
meas tran gate_i_end find v(xdut.xamp_i.gn) at=$&probe_stop
meas tran gate_q_start find v(xdut.xamp_q.gn) at=$&probe_start
meas tran gate_q_end find v(xdut.xamp_q.gn) at=$&probe_stop
meas tran pin_i_start find v(out_i) at=$&probe_start
meas tran pin_i_end find v(out_i) at=$&probe_stop
meas tran pin_q_start find v(out_q) at=$&probe_start
meas tran pin_q_end find v(out_q) at=$&probe_stop
let gate_drift_i_mv = abs(gate_i_end - gate_i_start) * 1e3
let gate_drift_q_mv = abs(gate_q_end - gate_q_start) * 1e3
let settle_gate_drift_mv = max(gate_drift_i_mv, gate_drift_q_mv)
let pin_drift_i_uv = abs(pin_i_end - pin_i_start) * 1e6
let pin_drift_q_uv = abs(pin_q_end - pin_q_start) * 1e6
let settle_pin_drift_uv = max(pin_drift_i_uv, pin_drift_q_uv)
print gate_drift_i_mv gate_drift_q_mv settle_gate_drift_mv
print pin_drift_i_uv pin_drift_q_uv settle_pin_drift_uv

* WAVEFORM FOR THE MEASUREMENT
linearize v(out_i) v(out_q)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out_i) v(out_q)
.endc
.end
