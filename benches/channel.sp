* channel: whole channel with its controller through reset, calibration, a dark plateau, a ramp and 15 uA
.include ../ip/ermtrimtia.spice
.include ../ip/sarctl.spice

* Review cases: photocurrent during calibration, and the SR latch's state at power-up
.param iph_cal=0
.param latch_start=0

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vss vss 0 0
vrefsrc vref_src 0 1.0
rrefsrc vref_src vref 200
ibias vdd ibias 5u

* CLOCK, 1 MHz, AND RESET
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 4.25u 0 4.252u {vdd})
rrst rst_src rst_n 1k

* PHOTODIODE, 2 PF, CATHODE AT VDD
* iph_cal flows until calibration is over, then dark, a ramp, and 15 uA
iph vdd in pwl(0 {iph_cal} 15u {iph_cal} 15.1u 0 18u 0 22u 15u 26u 15u)
cpd in vdd 2p

* CONTROLLER AND CHANNEL
xctl vdd vss clk rst_n cmp code0 code1 code2 code3 code4 code5 code6 ug dec cal strobe_en done sarctl
xdut vdd vss in out vref ibias clk cmp code0 code1 code2 code3 code4 code5 code6 ug dec cal strobe_en ermtrimtia
cload out 0 1p
* sets the SR latch's power-up state, latch_start 1 (high) or 0 (low), before the reset is released
iforce vss xdut.xlatch.q pwl(0 0 0.2u 0 0.201u {(2*latch_start-1)*100u} 0.22u {(2*latch_start-1)*100u} 0.221u 0)

.control
save v(vdd) v(vref) v(in) v(out) v(rst_n) v(done) v(dec) v(ug) v(xdut.inn) v(xdut.ug_sw) v(xdut.strobe)
+ v(xdut.xlatch.setb) v(xdut.xlatch.rstb) v(cmp) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) i(vsup)
tran 10n 26u
let half = v(vdd)[0]/2

* CALIBRATION TIME
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let cal_time_us = (t_done - t_release)*1e6

* UNTRIMMED OFFSET, END OF THE FIRST UNITY-GAIN PHASE
meas tran t_first_decide when v(dec)=$&half rise=1
let untrimmed_at = t_first_decide - 5n
meas tran untrimmed find v(xdut.inn) at=$&untrimmed_at
meas tran vref_untrimmed find v(vref) at=$&untrimmed_at
let offset_untrimmed_mv = 1000*abs(untrimmed - vref_untrimmed)

* DARK PLATEAU: OFFSET AND SUPPLY CURRENT
meas tran dark_in avg v(in) from=16u to=18u
meas tran dark_vref avg v(vref) from=16u to=18u
meas tran dark_out avg v(out) from=16u to=18u
meas tran supply avg i(vsup) from=16u to=18u
let offset_mv = 1000*abs(dark_in - dark_vref)
let offset_signed_mv = 1000*(dark_in - dark_vref)
let idd_ua = -supply*1e6

* 15 UA PLATEAU: TRANSIMPEDANCE
meas tran light_out avg v(out) from=24u to=26u
let tz_kohm = (dark_out - light_out)/15e-6/1e3

* FINAL CODE
let code = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5 code6
  meas tran level find v($bit) at=25u
  if level > half
    let code = code + weight
  end
  let weight = 2*weight
end

* PHASE TIMING: LATCH RESOLVED TO S_UG GATE CROSSING, BITS 6 AND 0
let resolved = (v(xdut.xlatch.setb) + v(xdut.xlatch.rstb) - abs(v(xdut.xlatch.setb) - v(xdut.xlatch.rstb)))/2
meas tran t_resolved_bit6 when resolved=$&half fall=1
meas tran t_ug_bit6 when v(xdut.ug_sw)=$&half rise=2
meas tran t_resolved_bit0 when resolved=$&half fall=7
meas tran t_ug_bit0 when v(xdut.ug_sw)=$&half rise=8
let ug_after_latch_bit6_ns = (t_ug_bit6 - t_resolved_bit6)*1e9
let ug_after_latch_bit0_ns = (t_ug_bit0 - t_resolved_bit0)*1e9

* DECISIONS: CMP AGAINST THE SIGN OF OUT - VREF AT EACH OF THE SEVEN STROBES
let decision_errors = 0
let strobe = 1
while strobe < 8
  meas tran t_strobe when v(xdut.strobe)=$&half rise=$&strobe
  meas tran out_at_strobe find v(out) at=$&t_strobe
  meas tran vref_at_strobe find v(vref) at=$&t_strobe
  let t_registered = t_strobe + 400n
  meas tran cmp_registered find v(cmp) at=$&t_registered
  let agreement = (out_at_strobe gt vref_at_strobe) + (cmp_registered gt half)
  if agreement = 1
    let decision_errors = decision_errors + 1
  end
  if strobe = 1
    let out_minus_vref_bit6_mv = 1000*(out_at_strobe - vref_at_strobe)
  end
  if strobe = 7
    let out_minus_vref_bit0_mv = 1000*(out_at_strobe - vref_at_strobe)
  end
  let strobe = strobe + 1
end

print cal_time_us offset_untrimmed_mv offset_mv offset_signed_mv idd_ua tz_kohm code
print decision_errors out_minus_vref_bit6_mv out_minus_vref_bit0_mv
print ug_after_latch_bit6_ns ug_after_latch_bit0_ns
.endc
.end
