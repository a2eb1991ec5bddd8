latch timing and kickback
.include ../ip/latch.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdd_latch vdd_l 0 {vdd}

* CLOCK
* 1 MHz with 100 ps edges through 100 Ohm, rising through 50 % at 1, 2 and 3 us
vclk clk_src 0 pulse(0 {vdd} 0.99995u 100p 100p 499.9n 1u)
rclk clk_src clk 100
cw_clk clk 0 5f

* INPUTS
* OUT in the decide phase is the open-loop output stage loaded by Rf to the parked input and its
* 1 pF pin load. Cf is left out, so the kickback on OUT reads high. VREF comes from a 300 Ohm
* source with its tap's wire load.
* The difference is -1, +1 and -1 mV at the three strobes and changes 400 ns before each.
vout out_src 0 pwl(0 0.999 1.6u 0.999 1.61u 1.001 2.6u 1.001 2.61u 0.999)
rout out_src out 40k
cout out 0 1p
vvref vref_src 0 1.0
rvref vref_src vref 300
cw_vref vref 0 50f

* DEVICE UNDER TEST
xdut vdd_l 0 out vref clk q latch
* input of the kit buffer that takes q to the controller
cload q 0 5f

.tran 0.1n 4u

* DECISIONS
* q is read at the end of each precharge phase, so the SR latch must also have held it
.meas tran q1 find v(q) at=1.95u
.meas tran q2 find v(q) at=2.95u
.meas tran q3 find v(q) at=3.95u
.meas tran latch_errors param='(q1 > vdd/2 ? 1 : 0) + (q2 < vdd/2 ? 1 : 0) + (q3 > vdd/2 ? 1 : 0)'

* DELAY
.meas tran delay_rise trig v(clk) val={vdd/2} td=1.9u rise=1 targ v(q) val={vdd/2} td=1.9u rise=1
.meas tran delay_fall trig v(clk) val={vdd/2} td=2.9u rise=1 targ v(q) val={vdd/2} td=2.9u fall=1
.meas tran latch_delay_ns param='max(delay_rise, delay_fall)*1e9'

* KICKBACK
* windows around each strobe and precharge, clear of the input steps
.meas tran kick_out_1 max par('abs(v(out)-v(out_src))') from=0.98u to=1.55u
.meas tran kick_out_2 max par('abs(v(out)-v(out_src))') from=1.98u to=2.55u
.meas tran kick_out_3 max par('abs(v(out)-v(out_src))') from=2.98u to=3.55u
.meas tran kick_vref_1 max par('abs(v(vref)-v(vref_src))') from=0.98u to=1.55u
.meas tran kick_vref_2 max par('abs(v(vref)-v(vref_src))') from=1.98u to=2.55u
.meas tran kick_vref_3 max par('abs(v(vref)-v(vref_src))') from=2.98u to=3.55u
.meas tran kick_inp_mv param='max(max(kick_out_1, kick_out_2), kick_out_3)*1e3'
.meas tran kick_inn_mv param='max(max(kick_vref_1, kick_vref_2), kick_vref_3)*1e3'

* IDLE CURRENT
.meas tran idle_avg avg i(vdd_latch) from=3.7u to=3.95u
.meas tran latch_idle_na param='abs(idle_avg)*1e9'

.end
