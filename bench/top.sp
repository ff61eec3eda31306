denharm top: whole circuit on transistors with the counter and the pin loads
.include $ROOT/bench/top_circuit.sp

.control
op
let vac_i_op = v(out_i) - v(xdut.vcm)
let vac_q_op = v(out_q) - v(xdut.vcm)
alterparam vac_i = $&vac_i_op
alterparam vac_q = $&vac_q_op
reset

* The reset is released at 75 ns and the settle window closes 16 clocks later, near
* 1.02 us. The analysed period starts 0.55 us after that, at 1.575 us, where the long
* runs show every harmonic within -90 dBc of its value 62 us later.
save out_i out_q vdd_src vref_src vvdd#branch vvref#branch xdut.xamp_i.gn xdut.xamp_q.gn xdut.settle

* The step schedule in top_circuit.sp keeps the step short at the clock edges.
tran 0.25n 2.575u 0 2n

* SETTLE WINDOW END
meas tran settle_end when v(xdut.settle)=0.5 fall=1
let settle_end_us = settle_end * 1e6
print settle_end_us

* POWER OVER THE WINDOW
meas tran idd_avg avg i(vvdd) from=1.575u to=2.575u
meas tran iref_avg avg i(vvref) from=1.575u to=2.575u
let power_mw = -(idd_avg * v(vdd_src)[0] + iref_avg * v(vref_src)[0]) * 1e3
let idd_ua = -idd_avg * 1e6
let iref_ua = -iref_avg * 1e6
print power_mw idd_ua iref_ua

* SETTLING OVER THE WINDOW
* Both ends of the period fall at the same clock phase, so a settled circuit returns
* to the same gate and pin voltages and what is left is the drift over one period.
meas tran gate_i_start find v(xdut.xamp_i.gn) at=1.575u
meas tran gate_i_end find v(xdut.xamp_i.gn) at=2.575u
meas tran gate_q_start find v(xdut.xamp_q.gn) at=1.575u
meas tran gate_q_end find v(xdut.xamp_q.gn) at=2.575u
meas tran pin_i_start find v(out_i) at=1.575u
meas tran pin_i_end find v(out_i) at=2.575u
meas tran pin_q_start find v(out_q) at=1.575u
meas tran pin_q_end find v(out_q) at=2.575u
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
