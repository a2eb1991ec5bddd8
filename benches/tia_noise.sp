* tia_noise: input-referred noise current, 1 kHz to 1 MHz, normal mode, code 64
* The channel is not clocked in normal mode, so .noise gives the estimate directly.
.include ../ip/ermtrimtia.spice
.include top_normal.spice
.option sparse

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vrefsrc vref_src 0 1.0
rrefsrc vref_src vref 200
ibias vdd ibias 5u

* PHOTODIODE, 2 PF, CATHODE AT VDD
iph vdd in dc 0 ac 1
cpd in vdd 2p

xdut vdd 0 in out vref ibias top_normal
cload out 0 1p

.control
noise v(out) iph dec 20 1k 1meg 1
setplot noise2
let in_rms_na = 1e9*inoise_total
* the feedback resistor's share, to show that the poly resistor makes noise
let rf_body = "inoise_total_r.xdut.xtop.xfeedback.xrf.rbody"
let rf_head = "inoise_total_r.xdut.xtop.xfeedback.xrf.rhead"
let rf_rms_na = 1e9*sqrt(rf_body^2 + rf_head^2)
print in_rms_na rf_rms_na
.endc
.end
