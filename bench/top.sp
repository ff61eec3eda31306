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
* 1.02 us. The 2 analysed periods start 0.55 us after that, at 1.575 us.
save out_i out_q vdd_src vref_src vvdd#branch vvref#branch xdut.xamp_i.gn xdut.xamp_q.gn xdut.settle

* The step schedule in top_circuit.sp keeps the step short at the clock edges.
tran 0.25n 3.575u 0 2n

* SETTLE WINDOW END
meas tran settle_end when v(xdut.settle)=0.5 fall=1
let settle_end_us = settle_end * 1e6
print settle_end_us

* POWER OVER THE WINDOW
meas tran idd_avg avg i(vvdd) from=1.575u to=3.575u
meas tran iref_avg avg i(vvref) from=1.575u to=3.575u
let power_mw = -(idd_avg * v(vdd_src)[0] + iref_avg * v(vref_src)[0]) * 1e3
let idd_ua = -idd_avg * 1e6
let iref_ua = -iref_avg * 1e6
print power_mw idd_ua iref_ua

* SETTLING: NMOS GATE AVERAGE OVER THE LAST TWO PERIODS
meas tran gate_i_early avg v(xdut.xamp_i.gn) from=1.575u to=2.575u
meas tran gate_i_late avg v(xdut.xamp_i.gn) from=2.575u to=3.575u
meas tran gate_q_early avg v(xdut.xamp_q.gn) from=1.575u to=2.575u
meas tran gate_q_late avg v(xdut.xamp_q.gn) from=2.575u to=3.575u
let gate_drift_i_mv = abs(gate_i_late - gate_i_early) * 1e3
let gate_drift_q_mv = abs(gate_q_late - gate_q_early) * 1e3
let settle_gate_drift_mv = max(gate_drift_i_mv, gate_drift_q_mv)
print gate_drift_i_mv gate_drift_q_mv settle_gate_drift_mv

* WAVEFORM FOR THE MEASUREMENT
linearize v(out_i) v(out_q)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out_i) v(out_q)
.endc
.end
