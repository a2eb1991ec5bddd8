current_design sar_cal

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# cmp leaves the StrongARM latch through its SR latch and buf_2 a few nanoseconds after the rising edge that
# strobes it, so 20 ns bounds it at every corner. rst_n comes from outside with the same bound.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max 20 [get_ports {cmp rst_n}]
set_input_delay -clock clk -min 0 [get_ports {cmp rst_n}]

# Reset removal is not timed. The release passes a two-register synchroniser, and every other register
# keeps its reset value until the synchroniser's output rises.
set_false_path -hold -from [get_ports rst_n]

# OUTPUTS
# Every output drives one kit buffer or delay gate, at most the 2.1 fF of buf_1 at the slow corner, through
# the 5 fF of wire estimated in ip/sarctl.spice.
set_load 0.007 [all_outputs]

# UG and DEC pass ten dlygate4sd3_1 of about 1 ns each at the slow corner, so 20 ns covers the slowest line
# to the switches. The buffers only add delay, so no hold budget is taken from the outputs.
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
