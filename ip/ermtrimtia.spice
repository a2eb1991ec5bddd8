.subckt ermtrimtia vdd vss in out vref ibias clk cmp code0 code1 code2 code3 code4 code5 code6 ug dec cal strobe_en

* ANALOG BLOCKS
xcore vdd vss vref inn out ibias vref dec_sw decb_sw code0_dac code1_dac code2_dac code3_dac code4_dac code5_dac code6_dac core
xfeedback out in vss feedback
* S_pd gets its own branch from the VREF pin; keep it apart from the INP and S_ref taps in layout
xswitch vdd vss in inn out vref vref cal_sw ug_sw dec_sw calsw
xlatch vdd vss out vref strobe latch_q latch

* CLOCK AND STROBE
xclkbuf clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_2
xstrobe clk_buf strobe_en vss vss vdd vdd strobe sky130_fd_sc_hd__and2_2
xcmpbuf latch_q vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2

* PHASE DELAY
* UG and DEC pass ten delay gates so the unity-gain phase and Cc come back at least 2 ns
* after the latch has resolved, at every corner
xugdly0 ug vss vss vdd vdd ug_dly0 sky130_fd_sc_hd__dlygate4sd3_1
xugdly1 ug_dly0 vss vss vdd vdd ug_dly1 sky130_fd_sc_hd__dlygate4sd3_1
xugdly2 ug_dly1 vss vss vdd vdd ug_dly2 sky130_fd_sc_hd__dlygate4sd3_1
xugdly3 ug_dly2 vss vss vdd vdd ug_dly3 sky130_fd_sc_hd__dlygate4sd3_1
xugdly4 ug_dly3 vss vss vdd vdd ug_dly4 sky130_fd_sc_hd__dlygate4sd3_1
xugdly5 ug_dly4 vss vss vdd vdd ug_dly5 sky130_fd_sc_hd__dlygate4sd3_1
xugdly6 ug_dly5 vss vss vdd vdd ug_dly6 sky130_fd_sc_hd__dlygate4sd3_1
xugdly7 ug_dly6 vss vss vdd vdd ug_dly7 sky130_fd_sc_hd__dlygate4sd3_1
xugdly8 ug_dly7 vss vss vdd vdd ug_dly8 sky130_fd_sc_hd__dlygate4sd3_1
xugdly9 ug_dly8 vss vss vdd vdd ug_sw sky130_fd_sc_hd__dlygate4sd3_1
xdecdly0 dec vss vss vdd vdd dec_dly0 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly1 dec_dly0 vss vss vdd vdd dec_dly1 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly2 dec_dly1 vss vss vdd vdd dec_dly2 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly3 dec_dly2 vss vss vdd vdd dec_dly3 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly4 dec_dly3 vss vss vdd vdd dec_dly4 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly5 dec_dly4 vss vss vdd vdd dec_dly5 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly6 dec_dly5 vss vss vdd vdd dec_dly6 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly7 dec_dly6 vss vss vdd vdd dec_dly7 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly8 dec_dly7 vss vss vdd vdd dec_dly8 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly9 dec_dly8 vss vss vdd vdd dec_sw sky130_fd_sc_hd__dlygate4sd3_1
xdecinv dec_sw vss vss vdd vdd decb_sw sky130_fd_sc_hd__inv_2
xcalbuf cal vss vss vdd vdd cal_sw sky130_fd_sc_hd__buf_2

* DAC BIT DRIVERS
xcodebuf0 code0 vss vss vdd vdd code0_dac sky130_fd_sc_hd__buf_1
xcodebuf1 code1 vss vss vdd vdd code1_dac sky130_fd_sc_hd__buf_1
xcodebuf2 code2 vss vss vdd vdd code2_dac sky130_fd_sc_hd__buf_1
xcodebuf3 code3 vss vss vdd vdd code3_dac sky130_fd_sc_hd__buf_1
xcodebuf4 code4 vss vss vdd vdd code4_dac sky130_fd_sc_hd__buf_1
xcodebuf5 code5 vss vss vdd vdd code5_dac sky130_fd_sc_hd__buf_1
xcodebuf6 code6 vss vss vdd vdd code6_dac sky130_fd_sc_hd__buf_1

* ESTIMATED WIRE LOADS
* IN includes the pad and its route from the photodiode
cw_in in vss 100f
cw_inn inn vss 10f
cw_out out vss 50f
cw_vref vref vss 50f
cw_strobe strobe vss 5f
.ends ermtrimtia
