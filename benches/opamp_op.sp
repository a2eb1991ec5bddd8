* opamp_op: op-amp operating point and saturation margins, normal mode, code 64, feedback closed
.include ../ip/opamp.spice
.include ../ip/trimref.spice
.include ../ip/trimdac.spice
.include ../ip/feedback.spice

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vss vss 0 0
vrefsrc vref_src 0 1.0
rrefsrc vref_src vref 200
ibias vdd ibias 5u

* NORMAL MODE, CODE 64, HELD THROUGH KIT BUFFERS
xbdec vss vss vss vdd vdd dec sky130_fd_sc_hd__buf_1
xbdecb vdd vss vss vdd vdd decb sky130_fd_sc_hd__buf_1
xblow vss vss vss vdd vdd code_low sky130_fd_sc_hd__buf_2
xbhigh vdd vss vss vdd vdd code_high sky130_fd_sc_hd__buf_1

* CORE BLOCKS
* The three blocks are placed here rather than through core, so the device names below survive
* once core is replaced by its extracted netlist.
xamp vdd vss vref in out ibias dec decb d1 d2 opamp
xref vdd vss vref ibias vbp trimref
xdac vdd vss code_low code_low code_low code_low code_low code_low code_high dec d1 d2 vbp ibias trimdac

* FEEDBACK AND PHOTODIODE
xfeedback out in vss feedback
iph vdd in dc 0
cpd in vdd 2p
cload out 0 1p

.control
let margin_worst = 1000
foreach current 0 15e-6
  alter iph dc = $current
  op
  echo photocurrent $current
  print v(d1) v(d2) v(xamp.tail) v(out)

  * small-signal parameters
  foreach device xload1 xload2 xdrive
    set name = @m.xamp.{$device}.msky130_fd_pr__pfet_01v8_lvt
    let gm = 1e6*{$name}[gm]
    let gds = 1e6*{$name}[gds]
    let vds = 1000*{$name}[vds]
    let vdsat = 1000*{$name}[vdsat]
    echo $device gm $&gm uA/V gds $&gds uA/V vds $&vds mV vdsat $&vdsat mV
  end
  foreach unit xinp0 xsink0
    foreach part xs.msky130_fd_pr__nfet_01v8 xd.msky130_fd_pr__nfet_01v8_lvt
      set name = @m.xamp.{$unit}.{$part}
      let gm = 1e6*{$name}[gm]
      let gds = 1e6*{$name}[gds]
      let vds = 1000*{$name}[vds]
      let vdsat = 1000*{$name}[vdsat]
      echo $unit $part gm $&gm uA/V gds $&gds uA/V vds $&vds mV vdsat $&vdsat mV
    end
  end

  * SATURATION MARGINS, |VDS| - |VDSAT|
  let group_worst = 1000
  foreach device xload1 xload2
    set name = @m.xamp.{$device}.msky130_fd_pr__pfet_01v8_lvt
    let margin = 1000*(abs({$name}[vds]) - abs({$name}[vdsat]))
    if margin < group_worst
      let group_worst = margin
    end
  end
  let load_margin_mv = group_worst
  let drive_margin_mv = 1000*(abs(@m.xamp.xdrive.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xdrive.msky130_fd_pr__pfet_01v8_lvt[vdsat]))

  let group_worst = 1000
  foreach unit xtail0 xtail1 xtail2 xtail3
    foreach part xs.msky130_fd_pr__nfet_01v8 xd.msky130_fd_pr__nfet_01v8_lvt
      set name = @m.xamp.{$unit}.{$part}
      let margin = 1000*({$name}[vds] - {$name}[vdsat])
      if margin < group_worst
        let group_worst = margin
      end
    end
  end
  let tail_margin_mv = group_worst

  let group_worst = 1000
  foreach part xs.msky130_fd_pr__nfet_01v8 xd.msky130_fd_pr__nfet_01v8_lvt
    set name = @m.xamp.xbias.{$part}
    let margin = 1000*({$name}[vds] - {$name}[vdsat])
    if margin < group_worst
      let group_worst = margin
    end
  end
  let bias_margin_mv = group_worst

  let group_worst = 1000
  foreach unit xinn0 xinn1 xinn2 xinn3 xinp0 xinp1 xinp2 xinp3
    foreach part xs.msky130_fd_pr__nfet_01v8 xd.msky130_fd_pr__nfet_01v8_lvt
      set name = @m.xamp.{$unit}.{$part}
      let margin = 1000*({$name}[vds] - {$name}[vdsat])
      if margin < group_worst
        let group_worst = margin
      end
    end
  end
  let input_margin_mv = group_worst

  let group_worst = 1000
  foreach unit xsink0 xsink1 xsink2 xsink3 xsink4 xsink5 xsink6 xsink7 xsink8 xsink9 xsink10 xsink11 xsink12 xsink13
    foreach part xs.msky130_fd_pr__nfet_01v8 xd.msky130_fd_pr__nfet_01v8_lvt
      set name = @m.xamp.{$unit}.{$part}
      let margin = 1000*({$name}[vds] - {$name}[vdsat])
      if margin < group_worst
        let group_worst = margin
      end
    end
  end
  let sink_margin_mv = group_worst

  * The trim reference's replica units are printed beside the op-amp's groups, outside opamp_margin_mv.
  let group_worst = 1000
  foreach unit xrepa0 xrepa1 xrepb0 xrepb1 xreptail0 xreptail1
    foreach part xs.msky130_fd_pr__nfet_01v8 xd.msky130_fd_pr__nfet_01v8_lvt
      set name = @m.xref.{$unit}.{$part}
      let margin = 1000*({$name}[vds] - {$name}[vdsat])
      if margin < group_worst
        let group_worst = margin
      end
    end
  end
  let replica_margin_mv = group_worst

  * CC SWITCH CHANNEL CHARGE, CGG TIMES OVERDRIVE
  let cc_charge_n_fc = 1e15*@m.xamp.xccn.msky130_fd_pr__nfet_01v8_lvt[cgg]*(@m.xamp.xccn.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xamp.xccn.msky130_fd_pr__nfet_01v8_lvt[vth])
  let cc_charge_p_fc = 1e15*@m.xamp.xccp.msky130_fd_pr__pfet_01v8_lvt[cgg]*(abs(@m.xamp.xccp.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xamp.xccp.msky130_fd_pr__pfet_01v8_lvt[vth]))
  print cc_charge_n_fc cc_charge_p_fc

  print tail_margin_mv bias_margin_mv input_margin_mv load_margin_mv drive_margin_mv sink_margin_mv replica_margin_mv

  * worst of all groups and both photocurrents
  foreach group tail_margin_mv bias_margin_mv input_margin_mv load_margin_mv drive_margin_mv sink_margin_mv
    if $group < const.margin_worst
      let const.margin_worst = $group
    end
  end
end
setplot const
let opamp_margin_mv = margin_worst
print opamp_margin_mv
.endc
.end
