denharm top, long record: the top bench run on to a second window 62 us later
.include $ROOT/bench/top_circuit.sp

.control
* The first window is the top bench's, 1.575 to 2.575 us. The second ends 62 us later,
* five of the coupling time constants of Cab with rhigh at ss_cold and 1.32 V, the
* slowest case (12.4 us).
save out_i out_q xdut.xamp_i.gn xdut.xamp_q.gn
tran 0.25n 64.575u 0 2n

* NMOS GATE AVERAGE OVER SIX PERIODS
* Each period starts label + 0.575 us, and together they give the coupling time constant.
foreach label 1 11 21 31 41 51 63
  let from = ($label + 0.575) * 1e-6
  let to = ($label + 1.575) * 1e-6
  meas tran gate_i_avg avg v(xdut.xamp_i.gn) from=$&from to=$&to
  meas tran gate_q_avg avg v(xdut.xamp_q.gn) from=$&from to=$&to
  echo "gate_i_from_$label = $&gate_i_avg"
  echo "gate_q_from_$label = $&gate_q_avg"
  unlet gate_i_avg gate_q_avg
end

linearize v(out_i) v(out_q)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out_i) v(out_q)
.endc
.end
