.subckt ermtrimtia vdd vss in out vref ibias clk clk_late cmp code0 code1 code2 code3 code4 code5 code6 ug dec cal strobe_en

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

* LATE CLOCK
* The controller takes its decision and sets the next trial code on clk_late. Eighteen delay gates
* put that edge behind S_ref's opening, four gates after S_ug has closed, at every corner. The chain
* runs only while CAL is high, to save its switching. CAL rises while CLK is high and falls while it is
* low, so the gated clock has no short pulse.
xlategate clk_buf cal_sw vss vss vdd vdd clk_cal sky130_fd_sc_hd__and2_1
xlatedly0 clk_cal vss vss vdd vdd clk_late_dly0 sky130_fd_sc_hd__dlygate4sd3_1
xlatedly1 clk_late_dly0 vss vss vdd vdd clk_late_dly1 sky130_fd_sc_hd__dlygate4sd3_1
xlatedly2 clk_late_dly1 vss vss vdd vdd clk_late_dly2 sky130_fd_sc_hd__dlygate4sd3_1
xlatedly3 clk_late_dly2 vss vss vdd vdd clk_late_dly3 sky130_fd_sc_hd__dlygate4sd3_1
xlatedly4 clk_late_dly3 vss vss vdd vdd clk_late_dly4 sky130_fd_sc_hd__dlygate4sd3_1
xlatedly5 clk_late_dly4 vss vss vdd vdd clk_late_dly5 sky130_fd_sc_hd__dlygate4sd3_1
xlatedly6 clk_late_dly5 vss vss vdd vdd clk_late_dly6 sky130_fd_sc_hd__dlygate4sd3_1
xlatedly7 clk_late_dly6 vss vss vdd vdd clk_late_dly7 sky130_fd_sc_hd__dlygate4sd3_1
xlatedly8 clk_late_dly7 vss vss vdd vdd clk_late_dly8 sky130_fd_sc_hd__dlygate4sd3_1
xlatedly9 clk_late_dly8 vss vss vdd vdd clk_late_dly9 sky130_fd_sc_hd__dlygate4sd3_1
xlatedly10 clk_late_dly9 vss vss vdd vdd clk_late_dly10 sky130_fd_sc_hd__dlygate4sd3_1
xlatedly11 clk_late_dly10 vss vss vdd vdd clk_late_dly11 sky130_fd_sc_hd__dlygate4sd3_1
xlatedly12 clk_late_dly11 vss vss vdd vdd clk_late_dly12 sky130_fd_sc_hd__dlygate4sd3_1
xlatedly13 clk_late_dly12 vss vss vdd vdd clk_late_dly13 sky130_fd_sc_hd__dlygate4sd3_1
xlatedly14 clk_late_dly13 vss vss vdd vdd clk_late_dly14 sky130_fd_sc_hd__dlygate4sd3_1
xlatedly15 clk_late_dly14 vss vss vdd vdd clk_late_dly15 sky130_fd_sc_hd__dlygate4sd3_1
xlatedly16 clk_late_dly15 vss vss vdd vdd clk_late_dly16 sky130_fd_sc_hd__dlygate4sd3_1
xlatedly17 clk_late_dly16 vss vss vdd vdd clk_late sky130_fd_sc_hd__dlygate4sd3_1

* PHASE DELAY
* UG and DEC pass ten delay gates so the unity-gain phase and Cc come back at least 2 ns after the
* latch has resolved, at every corner. Each line then takes the OR of that tap and one four gates
* later, so a switch closes at the first and opens at the second. S_ref is closed before S_ug opens,
* and S_ug before S_ref opens.
xugdly0 ug vss vss vdd vdd ug_dly0 sky130_fd_sc_hd__dlygate4sd3_1
xugdly1 ug_dly0 vss vss vdd vdd ug_dly1 sky130_fd_sc_hd__dlygate4sd3_1
xugdly2 ug_dly1 vss vss vdd vdd ug_dly2 sky130_fd_sc_hd__dlygate4sd3_1
xugdly3 ug_dly2 vss vss vdd vdd ug_dly3 sky130_fd_sc_hd__dlygate4sd3_1
xugdly4 ug_dly3 vss vss vdd vdd ug_dly4 sky130_fd_sc_hd__dlygate4sd3_1
xugdly5 ug_dly4 vss vss vdd vdd ug_dly5 sky130_fd_sc_hd__dlygate4sd3_1
xugdly6 ug_dly5 vss vss vdd vdd ug_dly6 sky130_fd_sc_hd__dlygate4sd3_1
xugdly7 ug_dly6 vss vss vdd vdd ug_dly7 sky130_fd_sc_hd__dlygate4sd3_1
xugdly8 ug_dly7 vss vss vdd vdd ug_dly8 sky130_fd_sc_hd__dlygate4sd3_1
xugdly9 ug_dly8 vss vss vdd vdd ug_dly9 sky130_fd_sc_hd__dlygate4sd3_1
xugdly10 ug_dly9 vss vss vdd vdd ug_dly10 sky130_fd_sc_hd__dlygate4sd3_1
xugdly11 ug_dly10 vss vss vdd vdd ug_dly11 sky130_fd_sc_hd__dlygate4sd3_1
xugdly12 ug_dly11 vss vss vdd vdd ug_dly12 sky130_fd_sc_hd__dlygate4sd3_1
xugdly13 ug_dly12 vss vss vdd vdd ug_dly13 sky130_fd_sc_hd__dlygate4sd3_1
xugor ug_dly9 ug_dly13 vss vss vdd vdd ug_sw sky130_fd_sc_hd__or2_2
xdecdly0 dec vss vss vdd vdd dec_dly0 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly1 dec_dly0 vss vss vdd vdd dec_dly1 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly2 dec_dly1 vss vss vdd vdd dec_dly2 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly3 dec_dly2 vss vss vdd vdd dec_dly3 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly4 dec_dly3 vss vss vdd vdd dec_dly4 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly5 dec_dly4 vss vss vdd vdd dec_dly5 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly6 dec_dly5 vss vss vdd vdd dec_dly6 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly7 dec_dly6 vss vss vdd vdd dec_dly7 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly8 dec_dly7 vss vss vdd vdd dec_dly8 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly9 dec_dly8 vss vss vdd vdd dec_dly9 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly10 dec_dly9 vss vss vdd vdd dec_dly10 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly11 dec_dly10 vss vss vdd vdd dec_dly11 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly12 dec_dly11 vss vss vdd vdd dec_dly12 sky130_fd_sc_hd__dlygate4sd3_1
xdecdly13 dec_dly12 vss vss vdd vdd dec_dly13 sky130_fd_sc_hd__dlygate4sd3_1
xdecor dec_dly9 dec_dly13 vss vss vdd vdd dec_sw sky130_fd_sc_hd__or2_2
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
cw_clk_late clk_late vss 5f
.ends ermtrimtia
