* Channel in normal mode at code 64, the controller's outputs held through kit buffers
.subckt top_normal vdd vss in out vref ibias
xbcal vss vss vss vdd vdd cal sky130_fd_sc_hd__buf_1
xbstrobe vss vss vss vdd vdd strobe_en sky130_fd_sc_hd__buf_1
xbclk vss vss vss vdd vdd clk sky130_fd_sc_hd__buf_1
xblow vss vss vss vdd vdd code_low sky130_fd_sc_hd__buf_2
xbhigh vdd vss vss vdd vdd code_high sky130_fd_sc_hd__buf_1
xtop vdd vss in out vref ibias clk clk_late cmp code_low code_low code_low code_low code_low code_low code_high cal strobe_en ermtrimtia
.ends top_normal
