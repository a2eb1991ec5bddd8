.subckt trimdac vdd vss code0 code1 code2 code3 code4 code5 code6 dec d1 d2 vbp ibias

* UNIT SOURCES
* Bit k is 2^k units, each one dac_unit mirrored from the trim reference diode. The 40 um stack keeps
* a unit's current sigma near 1.7 % at ss_1v62_m40 (3.1 % for one 1/20 um device), which the 63 to 64
* carry needs at 3 sigma. Units are repeated, not multiplied, so each draws its own mismatch.
xsrcfix sfix vbp vdd dac_unit $ fixed unit on d2 centres code 64
xsrchalf shalf vbp vdd dac_unit $ half step, into d2 while dec is high so the search rounds

* UNIT ARRAY, typed out by scripts/unit_arrays.py
xsrc0_0 s0 vbp vdd dac_unit
xsrc1_0 s1 vbp vdd dac_unit
xsrc1_1 s1 vbp vdd dac_unit
xsrc2_0 s2 vbp vdd dac_unit
xsrc2_1 s2 vbp vdd dac_unit
xsrc2_2 s2 vbp vdd dac_unit
xsrc2_3 s2 vbp vdd dac_unit
xsrc3_0 s3 vbp vdd dac_unit
xsrc3_1 s3 vbp vdd dac_unit
xsrc3_2 s3 vbp vdd dac_unit
xsrc3_3 s3 vbp vdd dac_unit
xsrc3_4 s3 vbp vdd dac_unit
xsrc3_5 s3 vbp vdd dac_unit
xsrc3_6 s3 vbp vdd dac_unit
xsrc3_7 s3 vbp vdd dac_unit
xsrc4_0 s4 vbp vdd dac_unit
xsrc4_1 s4 vbp vdd dac_unit
xsrc4_2 s4 vbp vdd dac_unit
xsrc4_3 s4 vbp vdd dac_unit
xsrc4_4 s4 vbp vdd dac_unit
xsrc4_5 s4 vbp vdd dac_unit
xsrc4_6 s4 vbp vdd dac_unit
xsrc4_7 s4 vbp vdd dac_unit
xsrc4_8 s4 vbp vdd dac_unit
xsrc4_9 s4 vbp vdd dac_unit
xsrc4_10 s4 vbp vdd dac_unit
xsrc4_11 s4 vbp vdd dac_unit
xsrc4_12 s4 vbp vdd dac_unit
xsrc4_13 s4 vbp vdd dac_unit
xsrc4_14 s4 vbp vdd dac_unit
xsrc4_15 s4 vbp vdd dac_unit
xsrc5_0 s5 vbp vdd dac_unit
xsrc5_1 s5 vbp vdd dac_unit
xsrc5_2 s5 vbp vdd dac_unit
xsrc5_3 s5 vbp vdd dac_unit
xsrc5_4 s5 vbp vdd dac_unit
xsrc5_5 s5 vbp vdd dac_unit
xsrc5_6 s5 vbp vdd dac_unit
xsrc5_7 s5 vbp vdd dac_unit
xsrc5_8 s5 vbp vdd dac_unit
xsrc5_9 s5 vbp vdd dac_unit
xsrc5_10 s5 vbp vdd dac_unit
xsrc5_11 s5 vbp vdd dac_unit
xsrc5_12 s5 vbp vdd dac_unit
xsrc5_13 s5 vbp vdd dac_unit
xsrc5_14 s5 vbp vdd dac_unit
xsrc5_15 s5 vbp vdd dac_unit
xsrc5_16 s5 vbp vdd dac_unit
xsrc5_17 s5 vbp vdd dac_unit
xsrc5_18 s5 vbp vdd dac_unit
xsrc5_19 s5 vbp vdd dac_unit
xsrc5_20 s5 vbp vdd dac_unit
xsrc5_21 s5 vbp vdd dac_unit
xsrc5_22 s5 vbp vdd dac_unit
xsrc5_23 s5 vbp vdd dac_unit
xsrc5_24 s5 vbp vdd dac_unit
xsrc5_25 s5 vbp vdd dac_unit
xsrc5_26 s5 vbp vdd dac_unit
xsrc5_27 s5 vbp vdd dac_unit
xsrc5_28 s5 vbp vdd dac_unit
xsrc5_29 s5 vbp vdd dac_unit
xsrc5_30 s5 vbp vdd dac_unit
xsrc5_31 s5 vbp vdd dac_unit
xsrc6_0 s6 vbp vdd dac_unit
xsrc6_1 s6 vbp vdd dac_unit
xsrc6_2 s6 vbp vdd dac_unit
xsrc6_3 s6 vbp vdd dac_unit
xsrc6_4 s6 vbp vdd dac_unit
xsrc6_5 s6 vbp vdd dac_unit
xsrc6_6 s6 vbp vdd dac_unit
xsrc6_7 s6 vbp vdd dac_unit
xsrc6_8 s6 vbp vdd dac_unit
xsrc6_9 s6 vbp vdd dac_unit
xsrc6_10 s6 vbp vdd dac_unit
xsrc6_11 s6 vbp vdd dac_unit
xsrc6_12 s6 vbp vdd dac_unit
xsrc6_13 s6 vbp vdd dac_unit
xsrc6_14 s6 vbp vdd dac_unit
xsrc6_15 s6 vbp vdd dac_unit
xsrc6_16 s6 vbp vdd dac_unit
xsrc6_17 s6 vbp vdd dac_unit
xsrc6_18 s6 vbp vdd dac_unit
xsrc6_19 s6 vbp vdd dac_unit
xsrc6_20 s6 vbp vdd dac_unit
xsrc6_21 s6 vbp vdd dac_unit
xsrc6_22 s6 vbp vdd dac_unit
xsrc6_23 s6 vbp vdd dac_unit
xsrc6_24 s6 vbp vdd dac_unit
xsrc6_25 s6 vbp vdd dac_unit
xsrc6_26 s6 vbp vdd dac_unit
xsrc6_27 s6 vbp vdd dac_unit
xsrc6_28 s6 vbp vdd dac_unit
xsrc6_29 s6 vbp vdd dac_unit
xsrc6_30 s6 vbp vdd dac_unit
xsrc6_31 s6 vbp vdd dac_unit
xsrc6_32 s6 vbp vdd dac_unit
xsrc6_33 s6 vbp vdd dac_unit
xsrc6_34 s6 vbp vdd dac_unit
xsrc6_35 s6 vbp vdd dac_unit
xsrc6_36 s6 vbp vdd dac_unit
xsrc6_37 s6 vbp vdd dac_unit
xsrc6_38 s6 vbp vdd dac_unit
xsrc6_39 s6 vbp vdd dac_unit
xsrc6_40 s6 vbp vdd dac_unit
xsrc6_41 s6 vbp vdd dac_unit
xsrc6_42 s6 vbp vdd dac_unit
xsrc6_43 s6 vbp vdd dac_unit
xsrc6_44 s6 vbp vdd dac_unit
xsrc6_45 s6 vbp vdd dac_unit
xsrc6_46 s6 vbp vdd dac_unit
xsrc6_47 s6 vbp vdd dac_unit
xsrc6_48 s6 vbp vdd dac_unit
xsrc6_49 s6 vbp vdd dac_unit
xsrc6_50 s6 vbp vdd dac_unit
xsrc6_51 s6 vbp vdd dac_unit
xsrc6_52 s6 vbp vdd dac_unit
xsrc6_53 s6 vbp vdd dac_unit
xsrc6_54 s6 vbp vdd dac_unit
xsrc6_55 s6 vbp vdd dac_unit
xsrc6_56 s6 vbp vdd dac_unit
xsrc6_57 s6 vbp vdd dac_unit
xsrc6_58 s6 vbp vdd dac_unit
xsrc6_59 s6 vbp vdd dac_unit
xsrc6_60 s6 vbp vdd dac_unit
xsrc6_61 s6 vbp vdd dac_unit
xsrc6_62 s6 vbp vdd dac_unit
xsrc6_63 s6 vbp vdd dac_unit

* CASCODES
* The bit nets cross the drawn array and carry up to 0.4 pF of wiring each. Through the triode
* switches that loaded d1 and d2 and cost the loop 20 deg, so each source reaches its switches
* through a cascode, which keeps the net on its own source. Bits 2 to 6 share one current density.
xcas0 t0 vcas s0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcas1 t1 vcas s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcas2 t2 vcas s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcas3 t3 vcas s3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas4 t4 vcas s4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 1 um fingers, as a wide finger sits higher in threshold
xcas5 t5 vcas s5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xcas6 t6 vcas s6 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xcasfix d2 vcas sfix vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcashalf thalf vcas shalf vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CASCODE BIAS
* xbias's overdrive over the cascodes' threshold is the stacks' Vsd. Its length splits the 0.51 V
* left at fs_1v62_105 between the stacks and the cascodes, about 50 mV of margin each.
xbias vcas vcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsinkd vcas ibias sinkm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ a fifth of a tail unit, 1 uA
xsinks sinkm ibias vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=2 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96

* STEERING
* code high sends the bit to d1, which raises OUT
xon0 d1 codeb0 t0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff0 d2 code0 t0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon1 d1 codeb1 t1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff1 d2 code1 t1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon2 d1 codeb2 t2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff2 d2 code2 t2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon3 d1 codeb3 t3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff3 d2 code3 t3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon4 d1 codeb4 t4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff4 d2 code4 t4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon5 d1 codeb5 t5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff5 d2 code5 t5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon6 d1 codeb6 t6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff6 d2 code6 t6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhalfon d2 decb thalf vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhalfoff park dec thalf vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* HALF-STEP PARK
* Outside the decide phase the half step flows into a pfet_01v8_lvt diode near the drive's current
* density, which sits within 20 mV of d2 at every locked corner, so thalf barely moves when the phase
* starts. Parked on VREF it swung 240 mV and kicked d2 by about -4.7 mV at ff_1v98_105.
xpark park park vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkd park ibias parkm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a quarter of a tail unit, 1.25 uA
xparks parkm ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LOCAL INVERTERS
xinvn0 codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp0 codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn1 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp1 codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn2 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp2 codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn3 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp3 codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn4 codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp4 codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn5 codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp5 codeb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn6 codeb6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp6 codeb6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvnd decb dec vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvpd decb dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends trimdac
