current_design basram_seq

# chip clock, 50 MHz
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets, from the mean clock arrival at this block's registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# sleep comes from a register of the chip's power controller, with up to 60% of the cycle ahead of the block
set_input_delay {*}$outside -max 12 [get_ports sleep]
# the shortest path is a fast register's clock-to-output, on the same tree, straight into the block
set_input_delay {*}$outside -min 0.2 [get_ports sleep]

# the receiving registers and the macro's switch drivers are given 50% of the cycle
set_output_delay {*}$outside -max 10 [all_outputs]
# the receiving registers share the tree, so only their own hold time counts, taken as zero
set_output_delay {*}$outside -min 0 [all_outputs]

# rst_n is asynchronous and goes only to the synchronizer, which clears at once and releases on clk
set_input_delay {*}$outside 0 [get_ports rst_n]
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
