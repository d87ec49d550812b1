# bb_testdec timing constraints

current_design bb_testdec

# The decoder has no clock. A virtual clock times every pin-to-pin path, so no endpoint is left out.
set period 20.0
set io_delay [expr {$period * 0.2}]
create_clock -name vclk -period $period

# budget the pads
set_input_delay $io_delay -clock vclk [all_inputs]
set_output_delay $io_delay -clock vclk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
