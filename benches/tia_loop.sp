* tia_loop: transimpedance loop phase margin, Tian's probe at the op-amp output
.include ../ip/core.spice
.include ../ip/feedback.spice
.include ../ip/calsw.spice
.include ../ip/latch.spice
.include loop_fixture.spice

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vrefsrc_v vref_src 0 1.0
rrefsrc_v vref_src vref_v 200
vrefsrc_i vref_srci 0 1.0
rrefsrc_i vref_srci vref_i 200
ibias_v vdd ibias_v 5u

* Two copies of the channel: one takes Tian's voltage injection, the other the current injection,
* so one AC run gives both.

* PHOTODIODES, 2 PF, CATHODE AT VDD
iph_v vdd in_v dc 0
cpd_v in_v vdd 2p
iph_i vdd in_i dc 0
cpd_i in_i vdd 2p

* NORMAL MODE, CODE 64, HELD THROUGH KIT BUFFERS
xbcal vss vss vss vdd vdd cal sky130_fd_sc_hd__buf_1
xbug vss vss vss vdd vdd ug sky130_fd_sc_hd__buf_1
xbdec vss vss vss vdd vdd dec sky130_fd_sc_hd__buf_1
xbdecb vdd vss vss vdd vdd decb sky130_fd_sc_hd__buf_1
xblow vss vss vss vdd vdd code_low sky130_fd_sc_hd__buf_2
xbhigh vdd vss vss vdd vdd code_high sky130_fd_sc_hd__buf_1
xdut_v vdd vss in_v amp_v out_v vref_v ibias_v cal ug dec decb code_low code_low code_low code_low code_low code_low code_high loop_fixture
xdut_i vdd vss in_i amp_i out_i vref_i ibias_i cal ug dec decb code_low code_low code_low code_low code_low code_low code_high loop_fixture
ibias_i vdd ibias_i 5u
vss vss 0 0

* LOOP PROBES
vprobe_v amp_v out_v dc 0 ac 1
vprobe_i amp_i out_i dc 0 ac 0
iprobe_i 0 out_i dc 0 ac 1
cload_v out_v 0 1p
cload_i out_i 0 1p

.control
let pm_worst = 1000
foreach current 0 1e-6 2.5e-6 4e-6 7.5e-6 15e-6
  alter iph_v dc = $current
  alter iph_i dc = $current
  ac dec 20 1k 1g

  * Tian's loop gain from the two injections
  let gain_v = -v(amp_v)/v(out_v)
  let gain_i = -i(vprobe_i)/(1 + i(vprobe_i))
  let loop = (gain_v*gain_i - 1)/(gain_v + gain_i + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac crossover when loop_db=0
  meas ac phase_at find loop_ph when loop_db=0
  let margin = 180 + phase_at
  wrdata tia_loop_gain_$current loop_db loop_ph
  echo photocurrent $current
  print margin crossover
  if margin < const.pm_worst
    let const.pm_worst = margin
  end
end
setplot const
let pm_deg = pm_worst
print pm_deg
.endc
.end
