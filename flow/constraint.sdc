current_design sar_cal

# CLOCKS
# clk_late is clk delayed in the top by a clock buffer, an and2 and eighteen clkdlybuf4s50_1. The channel
# bench reads 4.9 ns at ff_1v98_m40 and 12.1 ns at ss_1v62_m40, the extremes of the locked and crossing
# corners. Its waveform starts at 4.5 ns, below the earliest edge, and the source latency adds up to 8 ns more. The shifted waveform makes a rising edge of clk launch what the
# next rising edge of clk_late captures, as in the circuit; with both waveforms at zero the timer would
# capture a cycle later and fix a false hold violation on cmp by delaying it past clk_late.
create_clock -name clk -period 1000 [get_ports clk]
create_clock -name clk_late -period 1000 -waveform {4.5 504.5} [get_ports clk_late]
set_clock_latency -source -early 0 [get_clocks clk_late]
set_clock_latency -source -late 8 [get_clocks clk_late]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk cmp rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkdlybuf4s50_1 -pin X [get_ports clk_late]

# cmp leaves the StrongARM latch through its SR latch and buf_2 1.6 ns after the rising edge of clk that
# strobes it at ss_1v62_m40 (0.8 ns at ff_1v98_105), and is registered on clk_late.
set_input_delay -clock clk -max 3 [get_ports cmp]
set_input_delay -clock clk -min 0 [get_ports cmp]

# rst_n comes from outside and settles within 20 ns of a rising edge of clk.
set_input_delay -clock clk -max 20 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

# Reset removal is not timed. The release passes a two-register synchroniser, and every other register
# keeps its reset value until the synchroniser's output rises.
set_false_path -hold -from [get_ports rst_n]

# The code and trial registers on clk_late load their own reset value until cal rises, three clk edges
# after the release, so the release only has to reach them before the second edge of clk_late.
set_multicycle_path -setup 2 -from [get_ports rst_n] -to [get_clocks clk_late]

# OUTPUTS
# Every output drives one kit buffer or delay gate, at most the 2.1 fF of buf_1 at the slow corner, through
# the 5 fF of wire estimated in ip/sarctl.spice.
set_load 0.007 [all_outputs]

# cal and strobe_en gate the phase chain and S_ref through one kit gate each, and 20 ns covers the slowest
# line. The buffers only add delay, so no hold budget is taken.
set_output_delay -clock clk -max 20 [get_ports {cal strobe_en done}]
set_output_delay -clock clk -min 0 [get_ports {cal strobe_en done}]

# The trial code changes on clk_late in the unity-gain phase. It must reach the DAC 400 ns before the
# falling edge of clk that opens the decide phase, so the closed loop has that long to settle.
set_output_delay -clock clk -clock_fall -max 400 [get_ports {code[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {code[*]}]
