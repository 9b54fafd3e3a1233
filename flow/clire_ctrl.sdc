create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set sense_inputs [get_ports {sense[*]}]
set other_inputs [get_ports {rst_n ce we addr[*] din[*] trim_force trim_value[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $sense_inputs $other_inputs]

# The bench drives the access and trim inputs 5 ns after the rising edge. The
# minimum of 1 ns keeps a hold check for a driver that switches on the edge.
set_input_delay -clock clk -max 5 $other_inputs
set_input_delay -clock clk -min 1 $other_inputs

# The latched amplifier outputs arrive about 16 ns after the read's rising
# edge at the slow corner. The amplifiers fire in the low phase, so nothing
# on sense moves before the falling edge.
set_input_delay -clock clk -max 16 $sense_inputs
set_input_delay -clock clk -min 10 $sense_inputs

# The search takes sense into its capture register at the end of the read's
# own cycle, so sense is timed as a one-cycle path with no exception.

# The macro's inverters take the outputs in the high phase, and the wordlines
# fire on the falling edge. Outputs must settle by 8 ns, 2 ns ahead of it.
set_output_delay -clock clk -max 12 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]
