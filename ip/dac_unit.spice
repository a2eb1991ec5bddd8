.subckt dac_unit d g vdd
xa middle g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ runs in triode as the upper half of one 40 um long device
xb d g middle vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 um is the model's longest, so two in series halve the current mismatch
.ends dac_unit
