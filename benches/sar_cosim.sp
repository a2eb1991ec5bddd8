SAR calibration controller in co-simulation with a comparator stand-in

.include ../ip/sarctl.spice

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* LATE CLOCK
* The top delays CLK by eighteen kit delay gates, 5 to 7 ns. A 6 ns digital delay stands in for them.
alate_input [clk] [clk_early_logic] late_input
alate_delay clk_early_logic clk_late_logic late_delay
alate_output [clk_late_logic] [clk_late] late_output
.model late_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model late_delay d_buffer rise_delay=6n fall_delay=6n
.model late_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p

* RESET
* Nine calibrations run in slots of 13 us, each released 1.25 us into its slot.
* The last one is reset again in the middle of its search at 111.25 us.
vreset reset_source 0 pwl(0 0  1.25u 0 1.251u {vdd}
+ 13.25u {vdd} 13.251u 0  14.25u 0 14.251u {vdd}  26.25u {vdd} 26.251u 0  27.25u 0 27.251u {vdd}
+ 39.25u {vdd} 39.251u 0  40.25u 0 40.251u {vdd}  52.25u {vdd} 52.251u 0  53.25u 0 53.251u {vdd}
+ 65.25u {vdd} 65.251u 0  66.25u 0 66.251u {vdd}  78.25u {vdd} 78.251u 0  79.25u 0 79.251u {vdd}
+ 91.25u {vdd} 91.251u 0  92.25u 0 92.251u {vdd}  104.25u {vdd} 104.251u 0  105.25u 0 105.251u {vdd}
+ 111.25u {vdd} 111.251u 0  112.25u 0 112.251u {vdd})
xreset reset_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* CONTROLLER
xcontroller vdd 0 clk clk_late rst_n cmp code0 code1 code2 code3 code4 code5 code6 cal strobe_en done sarctl

* COMPARATOR STAND-IN
* The decision is high when the code read back from the outputs is above the
* target. A flop clocked by CLK AND STROBE_EN holds it as the SR latch would,
* and is cleared or set during each reset to fix its state before the first
* strobe. Targets 0, 63, 64 and 127 each get a cleared and a set slot.
vtarget target 0 pwl(0 0  26.5u 0 26.501u 63  52.5u 63 52.501u 64
+ 78.5u 64 78.501u 127  104.5u 127 104.501u 100)
bdac dac 0 v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3)
+ + 16*v(code4) + 32*v(code5) + 64*v(code6)) / {vdd}
bdecision decision 0 v = v(dac) > v(target) + 0.5 ? {vdd} : 0
vforce_low force_low 0 pwl(0 0  0.5u 0 0.501u {vdd} 0.75u {vdd} 0.751u 0
+ 26.5u 0 26.501u {vdd} 26.75u {vdd} 26.751u 0  52.5u 0 52.501u {vdd} 52.75u {vdd} 52.751u 0
+ 78.5u 0 78.501u {vdd} 78.75u {vdd} 78.751u 0  104.5u 0 104.501u {vdd} 104.75u {vdd} 104.751u 0)
vforce_high force_high 0 pwl(0 0  13.5u 0 13.501u {vdd} 13.75u {vdd} 13.751u 0
+ 39.5u 0 39.501u {vdd} 39.75u {vdd} 39.751u 0  65.5u 0 65.501u {vdd} 65.75u {vdd} 65.751u 0
+ 91.5u 0 91.501u {vdd} 91.75u {vdd} 91.751u 0)
astand_in_inputs [clk strobe_en decision force_high force_low]
+ [clk_logic strobe_en_logic decision_logic force_high_logic force_low_logic] stand_in_input
astrobe [clk_logic strobe_en_logic] strobe_logic stand_in_and
alatch decision_logic strobe_logic force_high_logic force_low_logic latch_logic latch_inverse stand_in_latch
alatch_output [latch_logic] [latch_edge] stand_in_output
xcomparator latch_edge 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2
.model stand_in_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model stand_in_and d_and rise_delay=100p fall_delay=100p
.model stand_in_latch d_dff clk_delay=300p set_delay=300p reset_delay=300p rise_delay=100p fall_delay=100p
.model stand_in_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p

.tran 10n 124u

* FINAL CODES
.meas tran code_target0_low     find v(dac) at=12.5u
.meas tran code_target0_high    find v(dac) at=25.5u
.meas tran code_target63_low    find v(dac) at=38.5u
.meas tran code_target63_high   find v(dac) at=51.5u
.meas tran code_target64_low    find v(dac) at=64.5u
.meas tran code_target64_high   find v(dac) at=77.5u
.meas tran code_target127_low   find v(dac) at=90.5u
.meas tran code_target127_high  find v(dac) at=103.5u
.meas tran code_target100_reset find v(dac) at=123.5u

* DONE AFTER RELEASE
.meas tran done_delay_target0_low     trig v(rst_n) val={vdd/2} rise=1 td=1u   targ v(done) val={vdd/2} rise=1 td=1u
.meas tran done_delay_target0_high    trig v(rst_n) val={vdd/2} rise=1 td=14u  targ v(done) val={vdd/2} rise=1 td=14u
.meas tran done_delay_target63_low    trig v(rst_n) val={vdd/2} rise=1 td=27u  targ v(done) val={vdd/2} rise=1 td=27u
.meas tran done_delay_target63_high   trig v(rst_n) val={vdd/2} rise=1 td=40u  targ v(done) val={vdd/2} rise=1 td=40u
.meas tran done_delay_target64_low    trig v(rst_n) val={vdd/2} rise=1 td=53u  targ v(done) val={vdd/2} rise=1 td=53u
.meas tran done_delay_target64_high   trig v(rst_n) val={vdd/2} rise=1 td=66u  targ v(done) val={vdd/2} rise=1 td=66u
.meas tran done_delay_target127_low   trig v(rst_n) val={vdd/2} rise=1 td=79u  targ v(done) val={vdd/2} rise=1 td=79u
.meas tran done_delay_target127_high  trig v(rst_n) val={vdd/2} rise=1 td=92u  targ v(done) val={vdd/2} rise=1 td=92u
.meas tran done_delay_target100_reset trig v(rst_n) val={vdd/2} rise=1 td=112u targ v(done) val={vdd/2} rise=1 td=112u
.meas tran done_us_target0_low     param='done_delay_target0_low * 1e6'
.meas tran done_us_target0_high    param='done_delay_target0_high * 1e6'
.meas tran done_us_target63_low    param='done_delay_target63_low * 1e6'
.meas tran done_us_target63_high   param='done_delay_target63_high * 1e6'
.meas tran done_us_target64_low    param='done_delay_target64_low * 1e6'
.meas tran done_us_target64_high   param='done_delay_target64_high * 1e6'
.meas tran done_us_target127_low   param='done_delay_target127_low * 1e6'
.meas tran done_us_target127_high  param='done_delay_target127_high * 1e6'
.meas tran done_us_target100_reset param='done_delay_target100_reset * 1e6'

* LATCH BEFORE THE FIRST STROBE
.meas tran stale_cmp_target0_low    find v(cmp) at=4.9u
.meas tran stale_cmp_target0_high   find v(cmp) at=17.9u
.meas tran stale_cmp_target63_low   find v(cmp) at=30.9u
.meas tran stale_cmp_target63_high  find v(cmp) at=43.9u
.meas tran stale_cmp_target64_low   find v(cmp) at=56.9u
.meas tran stale_cmp_target64_high  find v(cmp) at=69.9u
.meas tran stale_cmp_target127_low  find v(cmp) at=82.9u
.meas tran stale_cmp_target127_high find v(cmp) at=95.9u

* RESET
.meas tran code_at_start    find v(dac) at=0.5u
.meas tran code_in_search   find v(dac) at=111.2u
.meas tran code_after_reset find v(dac) at=111.3u
.meas tran cal_after_reset  find v(cal) at=111.3u

* OUTPUT DELAY FROM CLK
.meas tran strobe_en_delay trig v(clk) val={vdd/2} fall=1 td=4u targ v(strobe_en) val={vdd/2} rise=1 td=4u
.meas tran code_delay trig v(clk) val={vdd/2} rise=1 td=4.9u targ v(code5) val={vdd/2} rise=1 td=4.9u
.meas tran cmp_delay trig v(clk) val={vdd/2} rise=1 td=4.9u targ v(cmp) val={vdd/2} cross=1 td=4.9u
.meas tran strobe_en_ns   param='strobe_en_delay * 1e9'
.meas tran code_ns        param='code_delay * 1e9'
.meas tran cmp_ns         param='cmp_delay * 1e9'

.end
