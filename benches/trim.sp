* trim: trim range and largest step, core in unity gain, all 128 codes in one DC sweep
.include ../ip/core.spice

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vss vss 0 0
vrefsrc vref_src 0 1.0
rrefsrc vref_src vref 200
ibias vdd ibias 5u

* CODE FROM THE SWEPT LEVEL, THROUGH KIT BUFFERS
vcode code 0 0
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

* CORE IN UNITY GAIN, NORMAL MODE
xdut vdd vss vref out out ibias vref dec decb code0 code1 code2 code3 code4 code5 code6 core
cload out 0 1p

* KLU and straight gmin stepping nearly halve the sweep's time, with the same figures to eight digits.
* The channel's transient does not start under KLU, so the options stay on this bench.
.option klu noopiter

.control
dc vcode 0 127 1
let offset = v(out) - v(vref)
let steps = offset[1,127] - offset[0,126]
let step_mv = 1000*maximum(abs(steps))
let step_least_mv = 1000*minimum(steps)
let range_low_mv = 1000*(offset[64] - offset[0])
let range_high_mv = 1000*(offset[127] - offset[64])
let range_mv = range_low_mv
if range_high_mv < range_low_mv
  let range_mv = range_high_mv
end
print step_mv step_least_mv range_low_mv range_high_mv range_mv
wrdata trim_transfer.txt offset
.endc
.end
