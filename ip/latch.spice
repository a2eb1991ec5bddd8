* StrongARM comparator with NAND SR output latch
.subckt latch vdd vss inp inn clk q

* REFERENCE SOURCE MATCHING
* In the decide phase OUT drives inp from about 36 kOhm and 2.6 pF, VREF drives inn from 200 Ohm. The
* pair's kickback (about 26 mV on OUT) would stay on inp and be gone from inn before the decision.
* inn gets the same source here, so the kick is common mode at the gates.
xrmatch inn inn_rc vss sky130_fd_pr__res_high_po w=1 l=110 $ 36 kOhm at tt
xcmatch inn_rc vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF at tt

* TAIL
* standard threshold, so the precharged stack leaks little at ff_1v98_105
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* INPUT PAIR
* The kit gives nfet_01v8_lvt 5.456 mV um of threshold sigma a device, so 7.72 mV um for the pair.
* 16 um2 a side gives 1.9 mV. At the start of evaluation (inputs 1.0 V, tail on) each side carries
* 105, 103 and 100 uA with gm 0.54, 0.44 and 0.35 mS, gds 4.5, 3.7 and 3.0 uS and vdsat 0.26, 0.33
* and 0.40 V at ss_1v62_m40, tt_1v80_27 and ff_1v98_105. The old 0.42/0.15 device had 28 uA at ss,
* because its narrow-channel threshold is 0.72 V there, so the longer pair is not slower.
xinp xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn xn inn_rc tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* KICKBACK NEUTRALISATION
* The input pair's channel forms when the strobe rises and is given back when it falls, which moved OUT
* by some 25 mV at each edge, and the unity-gain phase carried part of it into the next decide phase
* (decide-phase threshold 0.1 to 0.3 mV low). A MOS capacitor on each input, its channel driven with
* the strobe, forms and collapses the other way. 6.3/2 nulls the threshold shift at tt, ss and ff. Its
* own two inverters drive it, because its 0.2 pF on the strobe delayed the decision by 0.6 ns.
xkickinv1_n kickb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkickinv1_p kickb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkickinv2_n kick kickb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkickinv2_p kick kickb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkickp kick inp kick vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=2 ad=1.827 as=1.827 pd=13.18 ps=13.18
xkickn kick inn_rc kick vss sky130_fd_pr__nfet_01v8_lvt w=6.3 l=2 ad=1.827 as=1.827 pd=13.18 ps=13.18

* CROSS-COUPLED PAIRS
* lvt on both sides, because standard devices barely turn on near 0.8 V at ss_1v62_m40. Four times
* the area halved their share of the offset but added up to 0.25 ns of delay, so they stay small.
xregn_p outp outn xp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xregn_n outn outp xn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xregp_p outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xregp_n outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE
xpre_outp outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpre_outn outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpre_xp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpre_xn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT BUFFERS
* The SR latch loads its two inputs differently in each state, which gave the StrongARM a memory
* of its last decision. Equal inverters, in the same state at every strobe, hide that load.
xbufp1_n setp outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufp1_p setp outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufn1_n rstn outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufn1_p rstn outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufp2_n setb setp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufp2_p setb setp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbufn2_n rstb rstn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufn2_p rstb rstn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SR LATCH
* setb falls when inp wins and sets q, rstb resets it, and both stay high through the precharge
xsetn_a q setb sa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetn_b sa qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetp_a q setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetp_b q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstn_a qb rstb ra vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstn_b ra q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstp_a qb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstp_b qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ESTIMATED WIRE LOADS
cw_outp outp vss 2f
cw_outn outn vss 2f
cw_xp xp vss 1f
cw_xn xn vss 1f
cw_inn_rc inn_rc vss 2f
cw_q q vss 3f
cw_qb qb vss 3f
.ends latch
