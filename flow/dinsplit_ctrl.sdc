# Constraints of the sequencer dinsplit_ctrl
current_design dinsplit_ctrl

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Neighbours are stock sg13g2 cells
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets
# The flops around the block share its clock, so the delays count from the registers'
# mean clock arrival once the tree is built (before it, from the ideal clock). An input
# leaves a flop between 0.1 and 1.0 ns after that edge, and an output must reach the next
# flop 1.0 ns before the following edge and may change right after this one.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -min 0.1 $inputs
set_input_delay {*}$outside -max 1.0 $inputs
set_output_delay {*}$outside -min 0.0 [all_outputs]
set_output_delay {*}$outside -max 1.0 [all_outputs]
