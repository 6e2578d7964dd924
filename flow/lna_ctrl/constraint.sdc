current_design lna_ctrl

# CLOCK
set clk_period 26.04
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set inputs  [get_ports {rst_n pd test_mode}]
set outputs [get_ports {pd_core pd_test sel_pad test_ready}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n pd test_mode}]
set_load 0.01 $outputs

# INPUTS
# pd and test_mode come from a host that clk does not time. They are still given a delay against clk,
# so that wherever pd or rst_n reaches a register's asynchronous pin, its recovery and removal are
# checked, and no path from them is left untimed.
set_input_delay -clock clk -max 5.2 $inputs
set_input_delay -clock clk -min 1.0 $inputs

# OUTPUTS
set_output_delay -clock clk -max 5.2 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# ASYNCHRONOUS POWER-DOWN
# A host may stop clk as soon as it raises pd, so every path from pd to an output, through gates or
# through a register's asynchronous pin, is held to half a cycle. The bound counts the input and
# output delays too, which leaves about 2.4 ns inside the block.
set_max_delay [expr {$clk_period / 2}] -from [get_ports pd] -to $outputs
