* Calibration switches around the op-amp's inverting input
.subckt calsw vdd vss in inn out vref vref_pd cal ug dec

* LOCAL INVERTERS
* standard-threshold devices, so the idle leakage stays low at ff_1v98_105
xcal_inv_n calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcal_inv_p calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xug_inv_n ugb ug vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xug_inv_p ugb ug vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec_inv_n decb dec vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdec_inv_p decb dec vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* S_IN, CLOSED WHILE CAL IS LOW
* The nfet carries the switch below 0.75 V and the pfet above 0.85 V. Both are sized for the
* crossover near 0.8 V at ss_1v62_m40, where neither is far above threshold.
xin_n inn calb in vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xin_p inn cal in vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* S_PD, CLOSED WHILE CAL IS HIGH
* same size as S_in, so 30 uA drops under 0.1 V at ss_1v62_m40
xpd_n in cal vref_pd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpd_p in calb vref_pd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* S_REF, CLOSED WHILE DEC IS HIGH
xref_n inn dec vref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xref_p inn decb vref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* S_UG, T SWITCH CLOSED WHILE UG IS HIGH
* two gates in series, each twice the width of S_in to keep the pair under 5 kOhm
xug_inn_n inn ug mid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xug_inn_p inn ugb mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xug_out_n out ug mid vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xug_out_p out ugb mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* T SWITCH MIDDLE HOLD
* Hold the middle at vref while open, so the inn-side gate sees no voltage and leaks nothing into INN.
* It only absorbs the leakage of the out-side gate, so minimum devices do.
xhold_n mid ugb vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_p mid ug vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ESTIMATED WIRE LOADS
cw_inn inn vss 10f
cw_in in vss 10f
cw_mid mid vss 3f
cw_out out vss 10f
.ends calsw
