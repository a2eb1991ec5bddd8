calsw switch sweep
.include ../ip/calsw.spice

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vref vref 0 1.0
vsig sig 0 0.7
vlow low 0 0.0

* Every closed switch gets 1 uA from one side while the other side sits at sig,
* so its resistance is the drop over 1 uA.

* S_IN, CAL LOW
xs_in vdd 0 sig inn_a vref vref vref low low low calsw
itest_in 0 inn_a 1u

* S_PD, CAL HIGH
xs_pd vdd 0 in_b sig vref vref sig high low low calsw
itest_pd 0 in_b 1u

* S_REF, DEC HIGH
* vref of this copy follows sig, S_in is opened with cal and IN is parked on sig through S_pd
xs_ref vdd 0 in_c inn_c sig sig sig high low high calsw
itest_ref 0 inn_c 1u

* S_UG, UG HIGH
xs_ug vdd 0 in_d inn_d sig vref sig high high low calsw
itest_ug 0 inn_d 1u

* S_UG LEAKAGE
* INN at 1.0 V and OUT at 0 V, with IN and VREF also at 1.0 V so only S_ug and the junctions remain
vinn_leak inn_e 0 1.0
xleak vdd 0 vref inn_e low vref vref high low low calsw

* gmin would add about 1 pA per volt at every junction, as large as the leakage itself
.option gmin=1e-15
.dc vsig 0.3 1.1 0.01

.meas dc r_in_max max par('(v(inn_a)-v(sig))/1u')
.meas dc r_pd_max max par('(v(in_b)-v(sig))/1u')
.meas dc r_ref_max max par('(v(inn_c)-v(sig))/1u')
.meas dc r_ug_max max par('(v(inn_d)-v(sig))/1u')
.meas dc leak_max max par('abs(i(vinn_leak))')
.meas dc s_in_kohm_max param='r_in_max/1000'
.meas dc s_pd_kohm_max param='r_pd_max/1000'
.meas dc s_ref_kohm_max param='r_ref_max/1000'
.meas dc s_ug_kohm_max param='r_ug_max/1000'
.meas dc s_ug_leak_pa param='leak_max*1e12'

.end
