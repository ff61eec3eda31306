denharm top, long record: the top bench run on to a second window 42 us later
.include $ROOT/bench/top_circuit.sp

.control
op
let vac_i_op = v(out_i) - v(xdut.vcm)
let vac_q_op = v(out_q) - v(xdut.vcm)
alterparam vac_i = $&vac_i_op
alterparam vac_q = $&vac_q_op
reset

* The first window is the top bench's, 1.575 to 3.575 us. The second ends 42 us later,
* 5.2 of the 8 us closed-loop time constants of Cab with rhigh at tt.
save out_i out_q xdut.xamp_i.gn xdut.xamp_q.gn
tran 0.25n 45.575u 0 2n

* NMOS GATE AVERAGE IN BOTH WINDOWS
meas tran gate_i_early avg v(xdut.xamp_i.gn) from=1.575u to=3.575u
meas tran gate_q_early avg v(xdut.xamp_q.gn) from=1.575u to=3.575u
meas tran gate_i_late avg v(xdut.xamp_i.gn) from=43.575u to=45.575u
meas tran gate_q_late avg v(xdut.xamp_q.gn) from=43.575u to=45.575u
let gate_shift_i_mv = (gate_i_late - gate_i_early) * 1e3
let gate_shift_q_mv = (gate_q_late - gate_q_early) * 1e3
print gate_shift_i_mv gate_shift_q_mv

linearize v(out_i) v(out_q)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out_i) v(out_q)
.endc
.end
