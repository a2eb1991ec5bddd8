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
* UG and DEC pass four delay gates (about 2.5 ns at ff_1v98_105) so the unity-gain phase
* and Cc come back only after the latch has resolved
xugdly0 ug vss vss vdd vdd ug_dly0 sky130_fd_sc_hd__dlygate4sd3_1
xugdly1 ug_dly0 vss vss vdd vdd ug_dly1 sky130_fd_sc_hd__dlygate4sd3_1
xugdly2 ug_dly1 vss vss vdd vdd ug_dly2 sky130_fd_sc_hd__dlygate4sd3_1
xugdly3 ug_dly2 vss vss vdd vdd ug_sw sky130_fd_sc_hd__dlygate4sd3_1
xdecdly0 dec vss vss vdd vdd dec_dly0 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly1 dec_dly0 vss vss vdd vdd dec_dly1 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly2 dec_dly1 vss vss vdd vdd dec_dly2 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly3 dec_dly2 vss vss vdd vdd dec_sw sky130_fd_sc_hd__dlygate4sd3_1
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
