.subckt sc_nfet_in d g s b
XD d g m b sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ wide and short so its vdsat stays well inside the threshold step
XS m g s b sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 um2 a unit for offset, gm/ID near 19 at tt for gm and noise
.ends sc_nfet_in
