.subckt sarctl vdd vss clk clk_late rst_n cmp code0 code1 code2 code3 code4 code5 code6 cal strobe_en done

* INPUT BRIDGES
* Bridge and d_cosim delays are fixed at every corner. They stand for an input
* stage and a clock-to-output at tt.
ainputs [clk clk_late rst_n cmp] [clk_logic clk_late_logic rst_n_logic cmp_logic] sarctl_input
.model sarctl_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* CONTROLLER
* The wrapper takes din = {cmp, rst_n, clk_late, clk} and gives dout = {done, strobe_en,
* cal, code[6:0]}. d_cosim maps each vector most significant bit first.
* signoff replaces $ROOT with the checkout. ngspice run by hand reads it as a
* folder name, so the run folder needs a link of that name to the checkout.
acontroller [cmp_logic rst_n_logic clk_late_logic clk_logic]
+ [done_logic strobe_en_logic cal_logic
+  code6_logic code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic] sarctl_logic
.model sarctl_logic d_cosim simulation="$ROOT/build/cosim/sar_cal_cosim.so" delay=300p

* OUTPUT BRIDGES
aoutputs [code0_logic code1_logic code2_logic code3_logic code4_logic code5_logic code6_logic
+  cal_logic strobe_en_logic done_logic]
+ [code0_edge code1_edge code2_edge code3_edge code4_edge code5_edge code6_edge
+  cal_edge strobe_en_edge done_edge] sarctl_output
.model sarctl_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p

* OUTPUT BUFFERS
* buf_2 is ample for the wire and the few switch or DAC gates on each line.
xcode0     code0_edge     vss vss vdd vdd code0     sky130_fd_sc_hd__buf_2
xcode1     code1_edge     vss vss vdd vdd code1     sky130_fd_sc_hd__buf_2
xcode2     code2_edge     vss vss vdd vdd code2     sky130_fd_sc_hd__buf_2
xcode3     code3_edge     vss vss vdd vdd code3     sky130_fd_sc_hd__buf_2
xcode4     code4_edge     vss vss vdd vdd code4     sky130_fd_sc_hd__buf_2
xcode5     code5_edge     vss vss vdd vdd code5     sky130_fd_sc_hd__buf_2
xcode6     code6_edge     vss vss vdd vdd code6     sky130_fd_sc_hd__buf_2
xcal       cal_edge       vss vss vdd vdd cal       sky130_fd_sc_hd__buf_2
xstrobe_en strobe_en_edge vss vss vdd vdd strobe_en sky130_fd_sc_hd__buf_2
xdone      done_edge      vss vss vdd vdd done      sky130_fd_sc_hd__buf_2

* WIRE LOADS
cclk       clk       vss 3f  $ estimated wire load
cclk_late  clk_late  vss 3f  $ estimated wire load
crst_n     rst_n     vss 3f  $ estimated wire load
ccmp       cmp       vss 3f  $ estimated wire load
ccode0     code0     vss 5f  $ estimated wire load
ccode1     code1     vss 5f  $ estimated wire load
ccode2     code2     vss 5f  $ estimated wire load
ccode3     code3     vss 5f  $ estimated wire load
ccode4     code4     vss 5f  $ estimated wire load
ccode5     code5     vss 5f  $ estimated wire load
ccode6     code6     vss 5f  $ estimated wire load
ccal       cal       vss 5f  $ estimated wire load
cstrobe_en strobe_en vss 5f  $ estimated wire load
cdone      done      vss 5f  $ estimated wire load

.ends
