* channel: whole channel with its controller through reset, calibration and plateaus at 0, 7.5 and 15 uA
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
vrst rst_src 0 pwl(0 0 1.25u 0 1.252u {vdd})
rrst rst_src rst_n 1k

* PHOTODIODE, 2 PF, CATHODE AT VDD
* iph_cal flows until just after DONE, then dark, 7.5 uA and 15 uA
iph vdd in pwl(0 {iph_cal} 11.1u {iph_cal} 11.2u 0 14u 0 14.1u 7.5u 17u 7.5u 17.1u 15u 20u 15u)
cpd in vdd 2p

* CONTROLLER AND CHANNEL
xctl vdd vss clk clk_late rst_n cmp code0 code1 code2 code3 code4 code5 code6 cal strobe_en done sarctl
xdut vdd vss in out vref ibias clk clk_late cmp code0 code1 code2 code3 code4 code5 code6 cal strobe_en ermtrimtia
cload out 0 1p
* sets the SR latch's power-up state, latch_start 1 (high) or 0 (low), before the reset is released
iforce vss xdut.xlatch.q pwl(0 0 0.2u 0 0.201u {(2*latch_start-1)*100u} 0.22u {(2*latch_start-1)*100u} 0.221u 0)

.control
* The sink gate is read by its name in the extracted core, which is flat.
save v(vdd) v(vref) v(in) v(out) v(clk) v(clk_late) v(rst_n) v(done) v(cmp) i(vsup)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(xdut.inn) v(xdut.ug_sw) v(xdut.dec_sw) v(xdut.strobe) v(xdut.xlatch.setb) v(xdut.xlatch.rstb)
+ v(xdut.code5_dac) v(xdut.xcore.xamp_nsink) v(xdut.xcore.d2) v(xdut.xcore.xdac_thalf)
* A 50 ns step limit leaves the plateaus to the truncation error and cuts the iterations by a tenth,
* with the same code and offset and OUT within 0.1 uV of a 10 ns limit (ff_1v98_105, nominal).
tran 10n 20u 0 50n
let half = v(vdd)[0]/2

* CALIBRATION TIME
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let cal_time_us = (t_done - t_release)*1e6

* UNITY-GAIN PHASES
* A phase ends at the falling edge of CLK before S_ref closes, and the last one, at the final code, at
* the edge that raises DONE. The latch precharges at that edge and kicks OUT, and the chain puts S_ref
* up to 12 ns after it (ss_1v62_m40), so a reading timed from S_ref would catch the kick.
let ug_code = vector(8)
let ug_offset_mv = vector(8)
let ug_nsink_v = vector(8)
let phase = 0
while phase < 8
  if phase < 7
    let closing = phase + 1
    meas tran t_ref_closing when v(xdut.dec_sw)=$&half rise=$&closing
  else
    let t_ref_closing = t_done
  end
  let t_search = t_ref_closing - 30n
  meas tran t_phase_end when v(clk)=$&half fall=1 td=$&t_search
  foreach before 200 100 5
    let t_probe = t_phase_end - $before*1n
    meas tran inn_probe find v(xdut.inn) at=$&t_probe
    meas tran vref_probe find v(vref) at=$&t_probe
    meas tran nsink_probe find v(xdut.xcore.xamp_nsink) at=$&t_probe
    meas tran d2_probe find v(xdut.xcore.d2) at=$&t_probe
    meas tran thalf_probe find v(xdut.xcore.xdac_thalf) at=$&t_probe
    let offset_probe = 1000*(inn_probe - vref_probe)
    echo "probe phase $&phase at -$before ns: offset $&offset_probe mV, nsink $&nsink_probe V, d2 $&d2_probe V, thalf $&thalf_probe V"
  end
  let t_read = t_phase_end - 5n
  meas tran inn_end find v(xdut.inn) at=$&t_read
  meas tran vref_end find v(vref) at=$&t_read
  meas tran nsink_end find v(xdut.xcore.xamp_nsink) at=$&t_read
  let value = 0
  let weight = 1
  foreach bit code0 code1 code2 code3 code4 code5 code6
    meas tran level find v($bit) at=$&t_read
    if level > half
      let value = value + weight
    end
    let weight = 2*weight
  end
  let ug_code[phase] = value
  let ug_offset_mv[phase] = 1000*(inn_end - vref_end)
  let ug_nsink_v[phase] = nsink_end
  let offset_now = ug_offset_mv[phase]
  echo "unity-gain phase $&phase: code $&value, V(inn) - V(vref) $&offset_now mV, V(nsink) $&nsink_end V"
  let phase = phase + 1
end
let offset_untrimmed_mv = abs(ug_offset_mv[0])

* DARK PLATEAU: OFFSET AND SUPPLY CURRENT
meas tran dark_in avg v(in) from=12u to=14u
meas tran dark_vref avg v(vref) from=12u to=14u
meas tran dark_out avg v(out) from=12u to=14u
meas tran dark_out_early avg v(out) from=12u to=13u
meas tran dark_out_late avg v(out) from=13u to=14u
meas tran supply avg i(vsup) from=12u to=14u
let offset_mv = 1000*abs(dark_in - dark_vref)
let offset_signed_mv = 1000*(dark_in - dark_vref)
let idd_ua = -supply*1e6
let dark_settling_mv = 1000*(dark_out_late - dark_out_early)

* 7.5 UA PLATEAU
meas tran out_mid_v avg v(out) from=15u to=17u
meas tran mid_out_early avg v(out) from=15u to=16u
meas tran mid_out_late avg v(out) from=16u to=17u
let iph_mid_ua = 7.5
let mid_settling_mv = 1000*(mid_out_late - mid_out_early)

* 15 UA PLATEAU: TRANSIMPEDANCE
meas tran light_out avg v(out) from=18u to=20u
meas tran light_out_early avg v(out) from=18u to=19u
meas tran light_out_late avg v(out) from=19u to=20u
let tz_kohm = (dark_out - light_out)/15e-6/1e3
let light_settling_mv = 1000*(light_out_late - light_out_early)

* FINAL CODE
let code = 0
let weight = 1
foreach bit code0 code1 code2 code3 code4 code5 code6
  meas tran level find v($bit) at=19.5u
  if level > half
    let code = code + weight
  end
  let weight = 2*weight
end

* TRIM STEP AND BIAS MEMORY
* The step is the least-squares slope of the unity-gain offsets against their codes. Their largest
* distance from that line is the op-amp's memory of earlier decide phases, plus the DAC's own error.
* Where a code recurs, the spread of its readings is the memory alone.
let code_mean = mean(ug_code)
let offset_mean = mean(ug_offset_mv)
let step_mv = mean((ug_code - code_mean)*(ug_offset_mv - offset_mean))/mean((ug_code - code_mean)*(ug_code - code_mean))
let ug_line_error = ug_offset_mv - offset_mean - step_mv*(ug_code - code_mean)
let ug_memory_mv = vecmax(abs(ug_line_error))
let nsink_spread_mv = 1000*(vecmax(ug_nsink_v) - vecmin(ug_nsink_v))
let ug_final_offset_mv = ug_offset_mv[7]
let ug_same_code_mv = 0
let first = 0
while first < 8
  let second = first + 1
  while second < 8
    if ug_code[first] = ug_code[second]
      let history = abs(ug_offset_mv[first] - ug_offset_mv[second])
      if history gt ug_same_code_mv
        let ug_same_code_mv = history
      end
    end
    let second = second + 1
  end
  let first = first + 1
end
echo "step_mv is the least-squares slope of the eight unity-gain offsets (V(inn) - V(vref)) against their codes"

* PHASE TIMING: LATCH RESOLVED TO S_UG GATE CROSSING, BITS 6 AND 0
let resolved = (v(xdut.xlatch.setb) + v(xdut.xlatch.rstb) - abs(v(xdut.xlatch.setb) - v(xdut.xlatch.rstb)))/2
meas tran t_resolved_bit6 when resolved=$&half fall=1
meas tran t_ug_bit6 when v(xdut.ug_sw)=$&half rise=2
meas tran t_resolved_bit0 when resolved=$&half fall=7
meas tran t_ug_bit0 when v(xdut.ug_sw)=$&half rise=8
let ug_after_latch_bit6_ns = (t_ug_bit6 - t_resolved_bit6)*1e9
let ug_after_latch_bit0_ns = (t_ug_bit0 - t_resolved_bit0)*1e9

* SWITCH ORDER AND CODE TIMING
* Decide phase of bit 6: S_ref closes, then S_ug opens. Next unity-gain phase: S_ug closes, S_ref
* opens, and the decision sets bit 5 on clk_late.
meas tran t_ref_close when v(xdut.dec_sw)=$&half rise=1
meas tran t_ug_open when v(xdut.ug_sw)=$&half fall=1
meas tran t_ref_open when v(xdut.dec_sw)=$&half fall=1
meas tran t_code5 when v(xdut.code5_dac)=$&half rise=1
meas tran t_clk when v(clk)=$&half rise=4 td=$&t_release
meas tran t_clk_late when v(clk_late)=$&half rise=1 td=$&t_clk
let ref_before_ug_open_ns = (t_ug_open - t_ref_close)*1e9
let ug_before_ref_open_ns = (t_ref_open - t_ug_bit6)*1e9
let code_after_ref_open_ns = (t_code5 - t_ref_open)*1e9
let clk_late_delay_ns = (t_clk_late - t_clk)*1e9

* DECISIONS
* decision_errors counts CMP against the sign of OUT - VREF at the strobe (the latch), and
* decision_errors_opamp OUT at the strobe against the static residual (the op-amp). The static
* residual is the final offset moved by the code difference times the step, less the half step
* that flows in the decide phase; above zero, CMP must be high and clear the bit.
let decision_errors = 0
let decision_errors_opamp = 0
let decision_errors_static = 0
let cmp_after_clk_ns = 0
let static_residual_mv = vector(7)
let out_at_strobe_mv = vector(7)
let strobe = 1
while strobe < 8
  let trial = strobe - 1
  meas tran t_strobe when v(xdut.strobe)=$&half rise=$&strobe
  meas tran out_at_strobe find v(out) at=$&t_strobe
  meas tran vref_at_strobe find v(vref) at=$&t_strobe
  let t_registered = t_strobe + 400n
  meas tran cmp_registered find v(cmp) at=$&t_registered
  let t_trial = t_strobe - 5n
  let trial_code = 0
  let weight = 1
  foreach bit code0 code1 code2 code3 code4 code5 code6
    meas tran level find v($bit) at=$&t_trial
    if level > half
      let trial_code = trial_code + weight
    end
    let weight = 2*weight
  end
  let residual = offset_signed_mv + (trial_code - code)*step_mv - step_mv/2
  let out_high = out_at_strobe gt vref_at_strobe
  let cmp_high = cmp_registered gt half
  let static_high = residual gt 0
  if out_high + cmp_high = 1
    let decision_errors = decision_errors + 1
  end
  if out_high + static_high = 1
    let decision_errors_opamp = decision_errors_opamp + 1
  end
  if cmp_high + static_high = 1
    let decision_errors_static = decision_errors_static + 1
  end
  let t_before = t_strobe - 5n
  meas tran cmp_before find v(cmp) at=$&t_before
  if (cmp_before gt half) + cmp_high = 1
    let t_edge_search = t_strobe - 20n
    meas tran t_edge when v(clk)=$&half rise=1 td=$&t_edge_search
    meas tran t_cmp when v(cmp)=$&half cross=1 td=$&t_strobe
    let cmp_delay = (t_cmp - t_edge)*1e9
    if cmp_delay gt cmp_after_clk_ns
      let cmp_after_clk_ns = cmp_delay
    end
  end
  let static_residual_mv[trial] = residual
  let out_at_strobe_mv[trial] = 1000*(out_at_strobe - vref_at_strobe)
  let out_now = out_at_strobe_mv[trial]
  echo "decision $&strobe: code $&trial_code, static residual $&residual mV, OUT - VREF $&out_now mV, CMP $&cmp_high"
  let strobe = strobe + 1
end
let out_minus_vref_bit6_mv = out_at_strobe_mv[0]
let out_minus_vref_bit0_mv = out_at_strobe_mv[6]
let static_margin_mv = vecmin(abs(static_residual_mv))

* LATCH BAND
* The op-amp's gain at the strobe is the least-squares slope of OUT - VREF against the static residual
* over the decisions that stay within 250 mV of VREF. The latch's offset limit (10 mV) divided by it is
* the band of residuals that the latch may read either way, and a decision inside it is right by luck.
let fit_count = 0
let sum_r = 0
let sum_o = 0
let sum_rr = 0
let sum_ro = 0
let trial = 0
while trial < 7
  let out_now = out_at_strobe_mv[trial]
  if abs(out_now) lt 250
    let r_now = static_residual_mv[trial]
    let fit_count = fit_count + 1
    let sum_r = sum_r + r_now
    let sum_o = sum_o + out_now
    let sum_rr = sum_rr + r_now*r_now
    let sum_ro = sum_ro + r_now*out_now
  end
  let trial = trial + 1
end
let strobe_gain = (fit_count*sum_ro - sum_r*sum_o)/(fit_count*sum_rr - sum_r*sum_r)
let latch_band_uv = 1000*10/strobe_gain
let near_ties = 0
let trial = 0
while trial < 7
  if 1000*abs(static_residual_mv[trial]) lt latch_band_uv
    let near_ties = near_ties + 1
  end
  let trial = trial + 1
end
let cmp_before_clk_late_ns = clk_late_delay_ns - cmp_after_clk_ns

print cal_time_us offset_untrimmed_mv offset_mv offset_signed_mv idd_ua tz_kohm code
print out_mid_v iph_mid_ua dark_settling_mv mid_settling_mv light_settling_mv
print step_mv ug_memory_mv ug_same_code_mv ug_final_offset_mv nsink_spread_mv
print decision_errors decision_errors_opamp decision_errors_static static_margin_mv
print strobe_gain latch_band_uv near_ties
print out_minus_vref_bit6_mv out_minus_vref_bit0_mv
print ug_after_latch_bit6_ns ug_after_latch_bit0_ns ref_before_ug_open_ns ug_before_ref_open_ns
print code_after_ref_open_ns clk_late_delay_ns cmp_after_clk_ns cmp_before_clk_late_ns
.endc
.end
