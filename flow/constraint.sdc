current_design seq

# SQ runs at 136 to 191 kHz; we time it at 1 MHz.
set clk_period 1000
create_clock -name SQ -period $clk_period [get_ports SQ]
set_clock_uncertainty -setup 0.2 [get_clocks SQ]
set_clock_uncertainty -hold 0.05 [get_clocks SQ]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
set data_inputs [get_ports {EN BIAS_OK}]
set_input_delay -max [expr 0.2 * $clk_period] -clock SQ $data_inputs
set_input_delay -min 0 -clock SQ $data_inputs
set_output_delay -max [expr 0.2 * $clk_period] -clock SQ [all_outputs]
set_output_delay -min 0 -clock SQ [all_outputs]

# EN and BIAS_OK are asynchronous to SQ. They reach only BIAS_EN and the flops'
# clear pins, whose release the two-stage synchroniser absorbs, so these paths
# keep a one-period bound and lose their hold and removal checks.
set_max_delay $clk_period -from $data_inputs
set_false_path -hold -from $data_inputs

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
