current_design thrax_sar

# clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# the comparator fires on the falling edge and resolves about 2 ns later
set_input_delay {*}$outside -max 60 [get_ports cmp]
set_input_delay {*}$outside -min 0 [get_ports cmp]

# trim and cmp_en settle before the falling edge, where the comparator fires
set_output_delay {*}$outside -max 60 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rst_n is asynchronous and only the synchroniser sees its release, so
# the path keeps a bound with no hold check
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
