* trim_op: saturation margins of the trim reference and the DAC, blocks in unity gain at codes 0, 64 and 127
.include ../ip/opamp.spice
.include ../ip/trimref.spice
.include ../ip/trimdac.spice
.include ../ip/dac_unit.spice

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vss vss 0 0
vrefsrc vref_src 0 1.0
rrefsrc vref_src vref 200
ibias vdd ibias 5u

* CODE FROM A LEVEL, THROUGH KIT BUFFERS
vcode code 0 64
bbit0 bit0 0 v={vdd}*(floor(v(code)+0.001) - 2*floor(v(code)/2+0.001))
bbit1 bit1 0 v={vdd}*(floor(v(code)/2+0.001) - 2*floor(v(code)/4+0.001))
bbit2 bit2 0 v={vdd}*(floor(v(code)/4+0.001) - 2*floor(v(code)/8+0.001))
bbit3 bit3 0 v={vdd}*(floor(v(code)/8+0.001) - 2*floor(v(code)/16+0.001))
bbit4 bit4 0 v={vdd}*(floor(v(code)/16+0.001) - 2*floor(v(code)/32+0.001))
bbit5 bit5 0 v={vdd}*(floor(v(code)/32+0.001) - 2*floor(v(code)/64+0.001))
bbit6 bit6 0 v={vdd}*(floor(v(code)/64+0.001) - 2*floor(v(code)/128+0.001))
xb0 bit0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1
xb1 bit1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
xb2 bit2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
xb3 bit3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
xb4 bit4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_1
xb5 bit5 vss vss vdd vdd code5 sky130_fd_sc_hd__buf_1
xb6 bit6 vss vss vdd vdd code6 sky130_fd_sc_hd__buf_1
xbdec vss vss vss vdd vdd dec sky130_fd_sc_hd__buf_1
xbdecb vdd vss vss vdd vdd decb sky130_fd_sc_hd__buf_1

* CORE BLOCKS IN UNITY GAIN, NORMAL MODE
* The three blocks are placed here as in the core, so device parameters stay reachable once the
* core itself runs from its extracted netlist.
xamp vdd vss vref out out ibias dec decb d1 d2 opamp
xref vdd vss vref ibias vbp trimref
xdac vdd vss code0 code1 code2 code3 code4 code5 code6 dec d1 d2 vbp ibias trimdac
cload out 0 1p

.control
let ref_worst = 1000
let dac_worst = 1000
foreach level 0 64 127
  alter vcode dc = $level
  op
  echo code $level
  print v(out) v(vbp) v(d1) v(d2) v(xref.rb) v(xref.rtail)

  * TRIM REFERENCE
  * replica pair and tail, both devices of each self-cascode
  let ref_code = 1000
  foreach unit xref.xrepa0 xref.xrepa1 xref.xrepb0 xref.xrepb1 xref.xreptail0 xref.xreptail1
    set source = @m.{$unit}.xs.msky130_fd_pr__nfet_01v8
    set drain = @m.{$unit}.xd.msky130_fd_pr__nfet_01v8_lvt
    let src_margin = 1000*(abs({$source}[vds]) - abs({$source}[vdsat]))
    let drn_margin = 1000*(abs({$drain}[vds]) - abs({$drain}[vdsat]))
    echo margin $unit source $&src_margin mV drain $&drn_margin mV
    if src_margin < ref_code
      let ref_code = src_margin
    end
    if drn_margin < ref_code
      let ref_code = drn_margin
    end
  end
  foreach device xref.xma xref.xmb xref.xdiode_0.xb
    set pmos = @m.{$device}.msky130_fd_pr__pfet_01v8_lvt
    let margin = 1000*(abs({$pmos}[vds]) - abs({$pmos}[vdsat]))
    let gm_ua = 1e6*{$pmos}[gm]
    let gds_ua = 1e6*{$pmos}[gds]
    let id_ua = 1e6*abs({$pmos}[id])
    let vds_v = abs({$pmos}[vds])
    let vdsat_v = abs({$pmos}[vdsat])
    echo margin $device $&margin mV id $&id_ua uA gm $&gm_ua uA/V gds $&gds_ua uA/V vds $&vds_v V vdsat $&vdsat_v V
    if margin < ref_code
      let ref_code = margin
    end
  end
  if ref_code < const.ref_worst
    let const.ref_worst = ref_code
  end

  * TRIM DAC
  * One unit of each bit, the fixed and half units. Only the drain-side device xb of a stack is
  * judged, because xa works as the upper part of one long channel and sits below its Vdsat.
  let dac_code = 1000
  foreach device xdac.xsrc0_0.xb xdac.xsrc1_0.xb xdac.xsrc2_0.xb xdac.xsrc3_0.xb xdac.xsrc4_0.xb xdac.xsrc5_0.xb xdac.xsrc6_0.xb xdac.xsrcfix.xb xdac.xsrchalf.xb
    set pmos = @m.{$device}.msky130_fd_pr__pfet_01v8_lvt
    let margin = 1000*(abs({$pmos}[vds]) - abs({$pmos}[vdsat]))
    let id_na = 1e9*abs({$pmos}[id])
    let vds_v = abs({$pmos}[vds])
    let vdsat_v = abs({$pmos}[vdsat])
    echo margin $device $&margin mV id $&id_na nA vds $&vds_v V vdsat $&vdsat_v V
    if margin < dac_code
      let dac_code = margin
    end
  end
  * cascodes, the bias sink and the park sink
  foreach device xdac.xcas0 xdac.xcas1 xdac.xcas2 xdac.xcas3 xdac.xcas4 xdac.xcas5 xdac.xcas6 xdac.xcasfix xdac.xcashalf
    set pmos = @m.{$device}.msky130_fd_pr__pfet_01v8_lvt
    let margin = 1000*(abs({$pmos}[vds]) - abs({$pmos}[vdsat]))
    let vds_v = abs({$pmos}[vds])
    echo margin $device $&margin mV vds $&vds_v V
    if margin < dac_code
      let dac_code = margin
    end
  end
  foreach device xdac.xsinkd.msky130_fd_pr__nfet_01v8_lvt xdac.xsinks.msky130_fd_pr__nfet_01v8 xdac.xparkd.msky130_fd_pr__nfet_01v8_lvt xdac.xparks.msky130_fd_pr__nfet_01v8
    set nmos = @m.{$device}
    let margin = 1000*(abs({$nmos}[vds]) - abs({$nmos}[vdsat]))
    let id_ua = 1e6*abs({$nmos}[id])
    echo margin $device $&margin mV id $&id_ua uA
    if margin < dac_code
      let dac_code = margin
    end
  end
  foreach device xdac.xon6 xdac.xoff6 xdac.xon0 xdac.xoff0
    set pmos = @m.{$device}.msky130_fd_pr__pfet_01v8_lvt
    let id_na = 1e9*abs({$pmos}[id])
    let vds_mv = 1000*abs({$pmos}[vds])
    echo steering $device id $&id_na nA vds $&vds_mv mV
  end
  if dac_code < const.dac_worst
    let const.dac_worst = dac_code
  end

  * MIRROR PAIR AT CODE 64
  if $level = 64
    let ma_gm_ua_per_v = 1e6*@m.xref.xma.msky130_fd_pr__pfet_01v8_lvt[gm]
    let ma_gds_ua_per_v = 1e6*@m.xref.xma.msky130_fd_pr__pfet_01v8_lvt[gds]
    let ma_vds_v = abs(@m.xref.xma.msky130_fd_pr__pfet_01v8_lvt[vds])
    let ma_vdsat_v = abs(@m.xref.xma.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let mb_gm_ua_per_v = 1e6*@m.xref.xmb.msky130_fd_pr__pfet_01v8_lvt[gm]
    let mb_gds_ua_per_v = 1e6*@m.xref.xmb.msky130_fd_pr__pfet_01v8_lvt[gds]
    let mb_vds_v = abs(@m.xref.xmb.msky130_fd_pr__pfet_01v8_lvt[vds])
    let mb_vdsat_v = abs(@m.xref.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    print ma_gm_ua_per_v ma_gds_ua_per_v ma_vds_v ma_vdsat_v
    print mb_gm_ua_per_v mb_gds_ua_per_v mb_vds_v mb_vdsat_v

    * BIT 6 UNIT AT CODE 64
    * The stack's gm is xb's gm and body gm folded through xa's conductance.
    let gm_a = @m.xdac.xsrc6_0.xa.msky130_fd_pr__pfet_01v8_lvt[gm]
    let gds_a = @m.xdac.xsrc6_0.xa.msky130_fd_pr__pfet_01v8_lvt[gds]
    let gm_b = @m.xdac.xsrc6_0.xb.msky130_fd_pr__pfet_01v8_lvt[gm]
    let gmbs_b = @m.xdac.xsrc6_0.xb.msky130_fd_pr__pfet_01v8_lvt[gmbs]
    let gds_b = @m.xdac.xsrc6_0.xb.msky130_fd_pr__pfet_01v8_lvt[gds]
    let unit_id_na = 1e9*abs(@m.xdac.xsrc6_0.xb.msky130_fd_pr__pfet_01v8_lvt[id])
    let unit_gm_ua_per_v = 1e6*gm_b
    let unit_gds_na_per_v = 1e9*gds_b
    let unit_vds_v = abs(@m.xdac.xsrc6_0.xb.msky130_fd_pr__pfet_01v8_lvt[vds])
    let unit_vdsat_v = abs(@m.xdac.xsrc6_0.xb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let unit_upper_vds_mv = 1000*abs(@m.xdac.xsrc6_0.xa.msky130_fd_pr__pfet_01v8_lvt[vds])
    let g_b = gm_b + gmbs_b + gds_b
    let unit_gm_over_id = (gm_b*gds_a + g_b*gm_a)/(gds_a + g_b)/(1e-9*unit_id_na)
    print unit_id_na unit_gm_ua_per_v unit_gds_na_per_v unit_vds_v unit_vdsat_v
    print unit_upper_vds_mv unit_gm_over_id
  end
end
setplot const
let trimref_margin_mv = ref_worst
let trimdac_margin_mv = dac_worst
print trimref_margin_mv trimdac_margin_mv
.endc
.end
