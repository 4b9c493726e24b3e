# Decimator constraints, 64 MHz
current_design vouqa_decimator

create_clock -name clk -period 15.625 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port delays count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# BIT leaves the modulator's retiming flip-flop on the falling edge, so its delays count from that edge.
# The 2 ns allows the flip-flop, the route from the analog block and the offset between the two clock trees.
set_input_delay {*}$outside -clock_fall -max 2.0 [get_ports bitstream]
set_input_delay {*}$outside -clock_fall -min 0.1 [get_ports bitstream]

# rst_n is released by a register on clk in the chip's reset controller
set_input_delay {*}$outside -max 3.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.1 [get_ports rst_n]

# Downstream block on clk
set_output_delay {*}$outside -max 3.0 [get_ports {word[*] valid}]
set_output_delay {*}$outside -min 0.0 [get_ports {word[*] valid}]
