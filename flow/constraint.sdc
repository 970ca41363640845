# lpf_sar constraints

current_design lpf_sar

# Reference clock
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 1.0 [get_ports clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drivers and loads
set inputs [get_ports {rst_n ready cmp}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

# Propagate the built tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 20.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 20.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# Drop the hold check of the asynchronous inputs
# ready enters a two-stage synchroniser and rst_n only clears the reset synchroniser,
# so their arrival has no lower bound. The setup and recovery bound is kept.
set_false_path -hold -from [get_ports {ready rst_n}]
