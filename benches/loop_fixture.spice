* Channel blocks with the op-amp output brought out, so a bench can open the loop there
.subckt loop_fixture vdd vss in amp_out out vref ibias cal ug dec decb code0 code1 code2 code3 code4 code5 code6
xcore vdd vss vref inn amp_out ibias vref dec decb code0 code1 code2 code3 code4 code5 code6 core
xfeedback out in vss feedback
xswitch vdd vss in inn out vref vref cal ug dec calsw
xlatch vdd vss out vref vss latch_q latch

* ESTIMATED WIRE LOADS
cw_in in vss 100f
cw_inn inn vss 10f
cw_out out vss 50f
.ends loop_fixture
