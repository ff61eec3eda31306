# CLOCK
# 160 MHz, the clock of the 10 MHz point and the fastest of the frequency plan.
create_clock -name clk -period 6.25 [get_ports clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# LIMITS
set_max_fanout 8 [current_design]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# RESET
# rst_n comes from a reset synchroniser on this clock, so its release is timed
# (recovery and removal) and may arrive anywhere from the edge to 20% of the period.
set_input_delay -clock clk -max 1.25 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# BAND
# band only changes while rst_n holds every flop, so only its decode to the outputs is timed.
set_input_delay -clock clk 0.0 [get_ports band*]
set_false_path -from [get_ports band*] -to [all_registers -data_pins]
set_false_path -hold -from [get_ports band*]

# PHASES, SETTLE AND DECODED CONTROLS
# The phases feed retiming flops on the same clock in the drivers. Half the period is
# left for the wire to them and their setup, and each phase must hold 0.5 ns past the
# edge to cover their hold time and the skew of the shared clock net. settle and the
# controls decoded from it or from band only switch the amplifiers and the ladder
# banks, and take the same budget.
set_output_delay -clock clk -max 3.125 [all_outputs]
set_output_delay -clock clk -min -0.5 [all_outputs]
