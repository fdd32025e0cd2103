current_design sar_ctrl

set period 153.85
create_clock -name clk -period $period [get_ports clk]

# every pin meets a sky130_fd_sc_hd__buf_2 of the top level
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

set_input_delay -clock clk -max [expr 0.3 * $period] [get_ports {start pd}]
set_input_delay -clock clk -min 0 [get_ports {start pd}]

# the comparator latch fires in the clk-low half, so comp follows the falling edge
set_input_delay -clock clk -clock_fall -max [expr 0.3 * $period] [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports comp]

set_output_delay -clock clk -max [expr 0.3 * $period] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# pd resets at once and its release passes the two-flop synchroniser, so
# only its setup and recovery bound is kept
set_false_path -hold -from [get_ports pd]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
