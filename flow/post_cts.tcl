# Clock input buffer and timing repair on the built tree

# Drive the clock gate from a kit clock buffer
# Only the gated net has a tree, and a net that a port drives has no switching power in OpenSTA.
insert_buffer -net clk -buffer_cell sky130_fd_sc_hd__clkbuf_1 -buffer_name clock_input
detailed_placement

# Budget the ports from the tree's mean arrival
set ::clock_tree_built 1
source $::env(LPF_SAR_SDC)
estimate_parasitics -placement

# Repair both corners and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
