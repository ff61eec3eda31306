# CLOCK
create_clock -name clk -period 62.5 [get_ports clk]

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
set_input_delay -clock clk -max 12.5 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# PHASES AND SETTLE
# The phases feed retiming flops on the same clock in the drivers. Half the period is
# left for the wire to them and their setup, and each phase must hold 0.5 ns past the
# edge to cover their hold time and the skew of the shared clock net. settle only
# switches the amplifiers and takes the same budget.
set_output_delay -clock clk -max 31.25 [all_outputs]
set_output_delay -clock clk -min -0.5 [all_outputs]
