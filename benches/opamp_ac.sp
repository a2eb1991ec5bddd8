* opamp_ac: op-amp DC gain loaded by the feedback network
.include ../ip/core.spice
.include ../ip/feedback.spice

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vrefsrc vref_src 0 1.0
rrefsrc vref_src vref 200
ibias vdd ibias 5u

* NORMAL MODE, CODE 64, HELD THROUGH KIT BUFFERS
xbdec vss vss vss vdd vdd dec sky130_fd_sc_hd__buf_1
xbdecb vdd vss vss vdd vdd decb sky130_fd_sc_hd__buf_1
xblow vss vss vss vdd vdd code_low sky130_fd_sc_hd__buf_2
xbhigh vdd vss vss vdd vdd code_high sky130_fd_sc_hd__buf_1
vss vss 0 0

* LOOP OPEN FOR AC ONLY
* The inductor closes the loop at DC; IN is held at AC ground through the capacitor, so OUT
* sees the feedback network as it does in the closed loop.
xdut vdd vss vref inn out ibias vref dec decb code_low code_low code_low code_low code_low code_low code_high core
xfeedback out in vss feedback
lopen in inn 1g
cground in 0 1
cdrive inn drive 1
vdrive drive 0 dc 0 ac 1
iph vdd in dc 0
cpd in vdd 2p
cload out 0 1p

.control
let gain_worst = 1000
foreach current 15e-6 0
  alter iph dc = $current
  op
  echo photocurrent $current
  print v(out) v(xdut.d1) v(xdut.d2) v(xdut.xamp.tail) v(xdut.xref.rtail)

  ac dec 10 1 1g
  let gain = db(v(out)/v(inn))
  let gain_dc = gain[0]
  print gain_dc
  if gain_dc < const.gain_worst
    let const.gain_worst = gain_dc
  end
end
setplot const
let gain_db = gain_worst
print gain_db
.endc
.end
