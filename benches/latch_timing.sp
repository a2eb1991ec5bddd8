latch timing, offset and kickback
.include ../ip/latch.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdd_latch vdd_l 0 {vdd}

* CLOCK
* 1 MHz with 100 ps edges through 100 Ohm, rising through 50 % at 1, 2, 3 us and on
vclk clk_src 0 pulse(0 {vdd} 0.99995u 100p 100p 499.9n 1u)
rclk clk_src clk 100
cw_clk clk 0 5f

* OUT IN THE DECIDE PHASE
* The open-loop op-amp with Rf, Cf to the parked input and the 1 pF pin load, from an AC run of the
* extracted core in the decide phase at code 64: 33 to 37 kOhm at 10 kHz, and 2.62, 2.55 and 2.47 pF
* at 1 GHz at ss_1v62_m40, tt_1v80_27 and ff_1v98_105. Part of it is Cf, so a kit MIM carries a part
* that follows the capacitor corner the same way.
* Strobes 1 to 3 see -1, +1 and -1 mV. From strobe 4 a staircase runs up from -64 mV to +64 mV and
* back down, 0.5 mV a step within 8 mV of zero and 8 mV outside. Each level is set 0.6 us after the
* previous strobe's rising edge with a 10 ns ramp (the jump to the first level is a step), so it has
* settled to within 2 % of its step when the next strobe comes.
.param t_stair=3.6u
bstep out_src 0 v = 1.0 + 1e-3*(time < t_stair ? ((time > 1.6u && time < 2.6u) ? 1 : -1) :
+ (min(23, min(stair_index(time) - 23, 70 - stair_index(time))) > 0 ? 1 : -1)
+ * step_mv(abs(min(23, min(stair_index(time) - 23, 70 - stair_index(time))))))
.func stair_index(t) { max(0, min(93, floor((t - t_stair)/1u) - 1 + min(1, 100*((t - t_stair)/1u - floor((t - t_stair)/1u))))) }
.func step_mv(x) { x <= 16 ? 0.5*x : 8*(x - 15) }
rout out_src out 36k
cout out 0 1.55p
xcout out 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* VREF
* the reference pin's 200 Ohm source and its tap's wire load
vvref vref_src 0 1.0
rvref vref_src vref 200
cw_vref vref 0 50f

* DEVICE UNDER TEST
xdut vdd_l 0 out vref clk q latch
* input of the kit buffer that takes q to the controller
cload q 0 5f

* The default reltol leaves millivolts of numerical error in the decision, which read as a random
* offset of several mV near the threshold. 1e-5 gives a clean threshold.
.option reltol=1e-5

* probe only: the first of the two SR latch inputs to fall marks the decision
bresolved resolved 0 v = min(v(xdut.setb), v(xdut.rstb))

.control
save v(vdd) v(clk) v(q) v(out) v(out_src) v(vref) v(vref_src) v(resolved) i(vdd_latch)
tran 0.5n 98u 0 2n
let half = mean(v(vdd))/2

* CHECK STROBES
* q is read at the end of each precharge phase, so the SR latch must also have held it. With mismatch,
* a latch whose threshold lies beyond 1 mV misreads one or two of these.
meas tran q1 find v(q) at=1.95u
meas tran q2 find v(q) at=2.95u
meas tran q3 find v(q) at=3.95u
let latch_errors = (q1 gt half) + (q2 lt half) + (q3 gt half)

* RESOLVING DELAY
* clock at half supply to the first SR latch input at half supply, whichever way the latch decides
meas tran delay_1 trig v(clk) val=$&half rise=1 targ v(resolved) val=$&half fall=1
meas tran delay_2 trig v(clk) val=$&half rise=2 targ v(resolved) val=$&half fall=2
meas tran delay_3 trig v(clk) val=$&half rise=3 targ v(resolved) val=$&half fall=3
let latch_delay_ns = max(max(delay_1, delay_2), delay_3)*1e9

* KICKBACK
* peak departure of each input from its own source, strobe edge to 200 ns after, check strobes only
let departure_out = abs(v(out) - v(out_src))
let departure_vref = abs(v(vref) - v(vref_src))
let kick_inp = 0
let kick_inn = 0
let strobe = 1
while strobe le 3
  let t_from = strobe*1e-6 - 20e-9
  let t_to = strobe*1e-6 + 200e-9
  meas tran kick_out max departure_out from=$&t_from to=$&t_to
  meas tran kick_vref max departure_vref from=$&t_from to=$&t_to
  let kick_inp = max(kick_inp, kick_out)
  let kick_inn = max(kick_inn, kick_vref)
  let strobe = strobe + 1
end
let kick_inp_mv = kick_inp*1e3
let kick_inn_mv = kick_inn*1e3

* NET KICK CHARGE
* Charge that each source delivers from 20 ns before to 400 ns after the rising edge of check strobe 2,
* which ends before the falling edge. The peak above can stay while the net charge, which the op-amp
* must carry into the next phase, is cancelled.
let source_current_out = (v(out_src) - v(out))/36e3
let source_current_vref = (v(vref_src) - v(vref))/200
meas tran charge_out integ source_current_out from=1.98u to=2.4u
meas tran charge_vref integ source_current_vref from=1.98u to=2.4u
let kick_charge_inp_fc = charge_out*1e15
let kick_charge_inn_fc = charge_vref*1e15

* STAIRCASE
* The threshold of each sweep is the midpoint between the last level read on one side and the first
* read on the other. A latch whose threshold lies beyond the staircase is given the end level.
let level_last = -64
let q_last = 0
let threshold_up = 64
let threshold_down = -64
let found_up = 0
let found_down = 0
let index = 0
while index le 93
  let x = min(23, min(index - 23, 70 - index))
  let x_abs = abs(x)
  let level = 8*(x_abs - 15)
  if x_abs le 16
    let level = 0.5*x_abs
  end
  if x lt 0
    let level = -level
  end
  let t_read = (index + 4)*1e-6 + 0.95e-6
  meas tran q_read find v(q) at=$&t_read
  if index lt 47
    if found_up eq 0
      if q_read gt half
        if index gt 0
          let threshold_up = (level + level_last)/2
        else
          let threshold_up = -64
        end
        let found_up = 1
      end
    end
  else
    if found_down eq 0
      if q_read lt half
        if index gt 47
          let threshold_down = (level + level_last)/2
        else
          let threshold_down = 64
        end
        let found_down = 1
      end
    end
  end
  let level_last = level
  let index = index + 1
end
let latch_offset_up_mv = threshold_up
let latch_offset_down_mv = threshold_down
let latch_offset_mv = max(abs(threshold_up), abs(threshold_down))
let latch_hysteresis_mv = threshold_up - threshold_down

* IDLE CURRENT
meas tran idle_avg avg i(vdd_latch) from=97.7u to=97.95u
let latch_idle_na = abs(idle_avg)*1e9

print latch_errors latch_delay_ns kick_inp_mv kick_inn_mv kick_charge_inp_fc kick_charge_inn_fc
print latch_offset_up_mv latch_offset_down_mv latch_offset_mv latch_hysteresis_mv latch_idle_na
.endc
.end
