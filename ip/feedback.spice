.subckt feedback out in vss
* 1 um wide for matching and head resistance; l = 122 gives 40.0 kOhm at tt
xrf out in vss sky130_fd_pr__res_high_po w=1 l=122
* 1.82 pF at tt puts the feedback zero at 2.2 MHz, below the loop's crossover
xcf in out sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ESTIMATED WIRE LOADS
cw_in in vss 5f
cw_out out vss 5f
.ends feedback
