.include $ROOT/netlist/denharm.sp
.include $ROOT/trim/codes.sp
.include $ROOT/bench/band_plan.sp
.include $ROOT/bench/reset_ramp.sp
.include $ROOT/bench/step_schedule.sp

* SOLVER
* trtol=20 and a step limit of 8 ns between clock edges took 16% off a tt run at
* 1 MHz. Against trtol=7 and 2 ns, no harmonic H2 to H13 of either pin moved by more
* than -93.6 dBc as a phasor, the fundamental by 0.09 mV and the I/Q phase by 0.0002
* degree.
.option method=gear klu reltol=1e-3 gminsteps=0 trtol=20

* The operating point is the counter's reset state with the amplifiers muted at their
* DC level, which is the level that they run at, so the 100 nF starts charged to it.

* SUPPLIES AND REFERENCE
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
rvss vss 0 0.5
vvref vref_src 0 {vref}
rvref vref_src vref 1
cvref vref 0 100n

* CLOCK AND RESET
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src clk 50
xrst rst_n reset_ramp release={20n + 0.88*tclk}  $ between two counter edges

xsteps 0 step_schedule edge=20n half={tclk/2}  $ breakpoints through every clock edge

* BAND CODE
vband0 band0 0 {vdd*band_bit0}
vband1 band1 0 {vdd*band_bit1}
vband2 band2 0 {vdd*band_bit2}
vband3 band3 0 {vdd*band_bit3}

* TRIM CODE OF THIS PROCESS CORNER
vtrim0 trim0 0 {vdd*trim_bit0}
vtrim1 trim1 0 {vdd*trim_bit1}
vtrim2 trim2 0 {vdd*trim_bit2}
vtrim3 trim3 0 {vdd*trim_bit3}

xdut clk rst_n trim0 trim1 trim2 trim3 band0 band1 band2 band3 out_i out_q vdd vref vss denharm

* PIN LOADS
cpin_i out_i 0 20p
cac_i out_i ac_i 100n
rcable_i ac_i el_i 10k
relectrode_i el_i body_i 1k
rbody_i body_i 0 2k
cbody_i body_i 0 4.7n

cpin_q out_q 0 20p
cac_q out_q ac_q 100n
rcable_q ac_q el_q 10k
relectrode_q el_q body_q 1k
rbody_q body_q 0 2k
cbody_q body_q 0 4.7n
