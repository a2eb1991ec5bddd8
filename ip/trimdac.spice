.subckt trimdac vdd vss code0 code1 code2 code3 code4 code5 code6 dec d1 d2 vbp

* UNIT SOURCES
* Bit k is 2^k units of 1/20 um, mirrored from the trim reference diode. The long unit runs in
* strong inversion at about 17 nA, and 20 um2 keeps its current mismatch near 1.5 % sigma.
xsrc0 s0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrc1 s1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrc2 s2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrc3 s3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrc4 s4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrc5 s5 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 mult=32 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrc6 s6 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 mult=64 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fixed unit on d2 centres code 64
xsrcfix d2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half-step unit, into d2 while dec is high so the search rounds
xsrchalf shalf vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STEERING
* code high sends the bit to d1, which raises OUT
xon0 d1 codeb0 s0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff0 d2 code0 s0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon1 d1 codeb1 s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff1 d2 code1 s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon2 d1 codeb2 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff2 d2 code2 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon3 d1 codeb3 s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff3 d2 code3 s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon4 d1 codeb4 s4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff4 d2 code4 s4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon5 d1 codeb5 s5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff5 d2 code5 s5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon6 d1 codeb6 s6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff6 d2 code6 s6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half step goes to vss outside the decide phase, keeping its source biased
xhalfon d2 decb shalf vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhalfoff vss dec shalf vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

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
