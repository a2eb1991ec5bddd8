.subckt sc_nfet_tail d g s b
XD d g m b sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ wide lvt raises the inner node so the source device stays saturated at ff
XS m g s b sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ long for rout, weak inversion so the unit works from 0.2 V drain
.ends sc_nfet_tail
