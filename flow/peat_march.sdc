source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# PORTS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.0 [delete_from_list $inputs [get_ports macro_dout*]]
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# DOUT is valid at most 6 ns after the macro clock, which is a register output here.
set_input_delay {*}$outside -max 6.0 [get_ports macro_dout*]
