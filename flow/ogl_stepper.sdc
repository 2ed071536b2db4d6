# ogl_stepper: constraints for the stock flow and for flow/sta.tcl
current_design ogl_stepper

# clock
# 2 MHz from the AVS controller
set clk_period 500
create_clock -name clk -period $clk_period [get_ports clk]

# port budgets
# the controller's registers on the same clock: 40 % of the period each way, none taken at hold;
# pd is asynchronous (below)
set io_max [expr {0.4 * $clk_period}]
set sync_inputs [get_ports {target[*] direct}]
set outputs [get_ports {gray[*] ready}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock clk -max $io_max $sync_inputs
set_input_delay -clock clk -min 0 $sync_inputs
set_output_delay -clock clk -max $io_max $outputs
set_output_delay -clock clk -min 0 $outputs

# asynchronous inputs
# rst_n asserts at once and is released through the rst_q synchroniser: no clocked path starts at it
set_false_path -from [get_ports rst_n]
# pd_req sets pd_q and clears ready_q at once; the release is taken by the pd_q synchroniser
set_false_path -from [get_ports pd_req] -to [all_registers]
# pd goes to the bias, not to a register: no output delay, a bound of 5 ns from pd_req and from
# the reset synchroniser's edge, since the bias stops on pd
set_max_delay 5 -from [get_ports pd_req] -to [get_ports pd]
set_max_delay 5 -from [get_clocks clk] -to [get_ports pd]
set_false_path -hold -to [get_ports pd]

# derate
# the specification's 5 %, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
