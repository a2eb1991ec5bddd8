.subckt opamp vdd vss inp inn out ibias dec decb d1 d2

* BIAS
* IBIAS diode, one tail unit at 5 uA
xbias ibias ibias vss vss sc_nfet_tail

* TAIL, 4 units for 20 uA
xtail0 tail ibias vss vss sc_nfet_tail
xtail1 tail ibias vss vss sc_nfet_tail
xtail2 tail ibias vss vss sc_nfet_tail
xtail3 tail ibias vss vss sc_nfet_tail

* INPUT PAIR, 4 units a side at 2.5 uA each
xinn0 d1 inn tail vss sc_nfet_in
xinn1 d1 inn tail vss sc_nfet_in
xinn2 d1 inn tail vss sc_nfet_in
xinn3 d1 inn tail vss sc_nfet_in
xinp0 d2 inp tail vss sc_nfet_in
xinp1 d2 inp tail vss sc_nfet_in
xinp2 d2 inp tail vss sc_nfet_in
xinp3 d2 inp tail vss sc_nfet_in

* MIRROR LOAD
* lvt so d1 stays near 0.75 V at ss_1v62_m40; L = 4 for first-stage gain, mirror pole near 15 MHz
xload1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=4 ad=2.9 as=4.35 pd=22.3 ps=33.5
xload2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=4 ad=2.9 as=4.35 pd=22.3 ps=33.5

* SECOND STAGE, 14 SINK UNITS FOR 70 UA
* W/L 16 runs denser than the load even at 55 uA (15 uA photocurrent), so d2 sits below d1 and
* xload2 stays 0.39 V above its saturation voltage at ff_1v98_105
xdrive out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* SINK GATE HOLD
* The sinks mirror the IBIAS diode through xhold, which is open while dec is high. OUT's decide-phase
* swing couples into the sink gates, and with the line floating the same charge comes back when OUT
* returns. Through a diode of their own the gates took 170 ns to recover, and the first stage read
* the slope of d2 through Cc as offset in the next unity-gain phase.
xhold nsink decb ibias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xsink0 out nsink vss vss sc_nfet_tail
xsink1 out nsink vss vss sc_nfet_tail
xsink2 out nsink vss vss sc_nfet_tail
xsink3 out nsink vss vss sc_nfet_tail
xsink4 out nsink vss vss sc_nfet_tail
xsink5 out nsink vss vss sc_nfet_tail
xsink6 out nsink vss vss sc_nfet_tail
xsink7 out nsink vss vss sc_nfet_tail
xsink8 out nsink vss vss sc_nfet_tail
xsink9 out nsink vss vss sc_nfet_tail
xsink10 out nsink vss vss sc_nfet_tail
xsink11 out nsink vss vss sc_nfet_tail
xsink12 out nsink vss vss sc_nfet_tail
xsink13 out nsink vss vss sc_nfet_tail

* COMPENSATION
* Cc 4.8 pF at tt, bottom plate on out
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=49 l=49
* Rz 7.4 kOhm at tt plus the switch, whose on-resistance reaches 4.5 kOhm at fs_1v98_m40. The zero sits
* below the unity-gain crossover, so gm1*Rz sets the crossover there against the output pole. Less Rz
* helps the unity-gain phase at fs_1v98_m40 and fs_1v98_105, more the loop at ff_1v62_105, and the
* larger Cc gives both back some margin at the cost of bandwidth at ss_1v98_105.
xrz cz cs vss sky130_fd_pr__res_high_po w=0.35 l=6.5
* Cc switch, open while dec is high; its on-resistance is part of Rz. The pfet is off at ss_1v62_m40,
* where the nfet carries the switch.
xccn cs decb d2 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xccp cs dec d2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The dummy turns on as xccn turns off and takes back the charge that xccn leaves on d2. Without it that
* charge set the decide threshold near 25 uV at ff_1v98_105.
xccdum d2 dec d2 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
.ends opamp
