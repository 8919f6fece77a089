source /opt/signoff/sdc.tcl

current_design gs_sequencer

# the fastest clock, the 200 kS/s burst setting
set period 5000.0
set input_share 0.2
set output_share 0.2

create_clock -name phi1 -period $period [get_ports clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

# budgets from the mean clock arrival at the registers, once the tree is built
set outside [at_mean_arrival phi1]
set_input_delay {*}$outside -max [expr {$input_share * $period}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {$output_share * $period}] $outputs
set_output_delay {*}$outside -min 0 $outputs

# sleep is released asynchronously to phi1 (see the sequencer), so its removal check is cut.
# Its recovery check stays timed against the input budget.
set_false_path -hold -from [get_ports sleep]
