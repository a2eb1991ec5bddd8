.subckt trimref vdd vss vref ibias vbp

* SLICE OF VREF
* 28 mV across the top resistor, 2 uA from VREF; equal widths keep the ratio over corners
xrtop vref slice vss sky130_fd_pr__res_high_po w=0.35 l=13.7
xrbot slice vss vss sky130_fd_pr__res_high_po w=0.35 l=521

* REPLICA PAIR
* one input-pair unit a side and one tail unit, so 2.5 uA a side as in the op-amp
xrepa vbp vref rtail vss sc_nfet_in
xrepb rb slice rtail vss sc_nfet_in
xreptail rtail ibias vss vss sc_nfet_tail

* MIRROR
* the pair's current difference leaves vbp through the diode below
xmb rb rb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma vbp rb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC BIAS DIODE
* 56 DAC units carry the difference, so one unit is 1/56 of gm x slice (0.25 mV step at tt)
xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10 mult=56 m=56 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ESTIMATED WIRE LOADS
cw_slice slice vss 5f
cw_rtail rtail vss 5f
cw_vbp vbp vss 20f
.ends trimref
