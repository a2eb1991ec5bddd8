* tia_dc: deviation of OUT from its best-fit line over 0 to 15 uA, normal mode, code 64
.include ../ip/ermtrimtia.spice
.include top_normal.spice

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vrefsrc vref_src 0 1.0
rrefsrc vref_src vref 200
ibias vdd ibias 5u

* PHOTODIODE, 2 PF, CATHODE AT VDD
* the current follows vlevel at 1 uA/V, so the sweep's scale reads in microamps
vlevel level 0 0
gph vdd in level 0 1e-6
cpd in vdd 2p

xdut vdd 0 in out vref ibias top_normal
cload out 0 1p

* Every point of the sweep needs gmin stepping; KLU without the first plain iteration takes
* 156 s instead of 281 s at tt on the extracted core, with the same figures to seven digits.
.option klu noopiter

.control
dc vlevel 0 15 0.25
let x = v(level)
let y = v(out)
let x_mean = mean(x)
let y_mean = mean(y)
let slope = mean((x - x_mean)*(y - y_mean))/mean((x - x_mean)^2)
let residual = y - (y_mean + slope*(x - x_mean))
let inl_mv = 1000*maximum(abs(residual))
let tz_kohm = -slope*1e3
print inl_mv tz_kohm
wrdata tia_dc_transfer.txt v(out)
.endc
.end
