.subckt trimref vdd vss vref ibias vbp

* SLICE OF VREF
* 40 mV across the top resistor, 2 uA from VREF; equal widths keep the ratio over corners
xrtop vref slice vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrbot slice vss vss sky130_fd_pr__res_high_po w=0.35 l=521

* REPLICA PAIR
* Two input-pair units a side and two tail units, so 2.5 uA a unit as in the op-amp. Half a pair
* side's area keeps the replica's own offset, which scales the unit current, near 1.5 mV sigma.
xrepa0 vbp vref rtail vss sc_nfet_in
xrepa1 vbp vref rtail vss sc_nfet_in
xrepb0 rb slice rtail vss sc_nfet_in
xrepb1 rb slice rtail vss sc_nfet_in
xreptail0 rtail ibias vss vss sc_nfet_tail
xreptail1 rtail ibias vss vss sc_nfet_tail

* MIRROR
* xma's Vsd is the DAC diode's Vsg, only 0.34 V at ff_1v98_105, so the pair runs at W/L 4 for a Vdsat
* near 0.22 V there. 64 um2 a device keeps the mirror's share of the unit-current error near 1.5 %.
xmb rb rb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xma vbp rb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* DAC BIAS DIODE
* 158 DAC units carry the difference, so one unit is 1/158 of gm x slice (0.245 mV step at tt)
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 mult=158 m=158 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trimref
