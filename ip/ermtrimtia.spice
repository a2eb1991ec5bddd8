.subckt ermtrimtia vdd vss in out vref ibias clk clk_late cmp code0 code1 code2 code3 code4 code5 code6 cal strobe_en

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

* PHASE TIMING
* One delay chain, clocked while CAL is high, times both switches and clk_late. S_ug closes eleven gates
* after CLK rises, at least 2 ns after the latch has resolved, and S_ref opens at the fifteenth gate.
* After the falling edge S_ref closes at the eleventh gate and S_ug opens at the fifteenth. clk_late
* comes three gates after S_ref opens, so the next trial code reaches the DAC in the closed loop.
* CAL rises while CLK is high and falls while it is low, so the gated clock has no short pulse.
xphasegate clk_buf cal_sw vss vss vdd vdd phase0 sky130_fd_sc_hd__and2_1
* The chain uses clkdlybuf4s50_1 because dlygate4sd3_1 leaks in the kit's ss models, its 0.5 um
* inverter conducting through both devices (1.9 uA a cell at 1.98 V and 105 C). The rising delay is
* within 5 % of dlygate4sd3_1 at the other processes, so the taps are kept.
xphasedly0 phase0 vss vss vdd vdd phase1 sky130_fd_sc_hd__clkdlybuf4s50_1
xphasedly1 phase1 vss vss vdd vdd phase2 sky130_fd_sc_hd__clkdlybuf4s50_1
xphasedly2 phase2 vss vss vdd vdd phase3 sky130_fd_sc_hd__clkdlybuf4s50_1
xphasedly3 phase3 vss vss vdd vdd phase4 sky130_fd_sc_hd__clkdlybuf4s50_1
xphasedly4 phase4 vss vss vdd vdd phase5 sky130_fd_sc_hd__clkdlybuf4s50_1
xphasedly5 phase5 vss vss vdd vdd phase6 sky130_fd_sc_hd__clkdlybuf4s50_1
xphasedly6 phase6 vss vss vdd vdd phase7 sky130_fd_sc_hd__clkdlybuf4s50_1
xphasedly7 phase7 vss vss vdd vdd phase8 sky130_fd_sc_hd__clkdlybuf4s50_1
xphasedly8 phase8 vss vss vdd vdd phase9 sky130_fd_sc_hd__clkdlybuf4s50_1
xphasedly9 phase9 vss vss vdd vdd phase10 sky130_fd_sc_hd__clkdlybuf4s50_1
xphasedly10 phase10 vss vss vdd vdd phase11 sky130_fd_sc_hd__clkdlybuf4s50_1
xphasedly11 phase11 vss vss vdd vdd phase12 sky130_fd_sc_hd__clkdlybuf4s50_1
xphasedly12 phase12 vss vss vdd vdd phase13 sky130_fd_sc_hd__clkdlybuf4s50_1
xphasedly13 phase13 vss vss vdd vdd phase14 sky130_fd_sc_hd__clkdlybuf4s50_1
xphasedly14 phase14 vss vss vdd vdd phase15 sky130_fd_sc_hd__clkdlybuf4s50_1
xphasedly15 phase15 vss vss vdd vdd phase16 sky130_fd_sc_hd__clkdlybuf4s50_1
xphasedly16 phase16 vss vss vdd vdd phase17 sky130_fd_sc_hd__clkdlybuf4s50_1
xphasedly17 phase17 vss vss vdd vdd clk_late sky130_fd_sc_hd__clkdlybuf4s50_1
xugor phase11 phase15 vss vss vdd vdd ug_sw sky130_fd_sc_hd__or2_2
xrefnand phase11 phase15 vss vss vdd vdd high_phase_b sky130_fd_sc_hd__nand2_1
xrefand high_phase_b strobe_en vss vss vdd vdd dec_sw sky130_fd_sc_hd__and2_2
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
