SC devices against a single nfet_01v8 of equal total length, 10 uA at 0.9 V drain
* Compared as in "Self-Cascode Structures Using Optional devices in Standard CMOS Technology",
* sections II.A and III.A (Table I)

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../ip/sc_nfet_in.spice
.include ../ip/sc_nfet_tail.spice

* INPUT SC, ONE PAIR SIDE
Vgin gin 0 0.6
Vdin din 0 0.9
Xin1 din gin 0 0 sc_nfet_in
Xin2 din gin 0 0 sc_nfet_in
Xin3 din gin 0 0 sc_nfet_in
Xin4 din gin 0 0 sc_nfet_in

* INPUT REFERENCE
Vgrefin grefin 0 0.6
Vdrefin drefin 0 0.9
Xrefin drefin grefin 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ source devices' total width, SC's total length

* TAIL SC AT ITS OWN DENSITY
Vgtail gtail 0 0.6
Vdtail dtail 0 0.9
Xtail1 dtail gtail 0 0 sc_nfet_tail
Xtail2 dtail gtail 0 0 sc_nfet_tail

* TAIL REFERENCE
Vgreftail greftail 0 0.6
Vdreftail dreftail 0 0.9
Xreftail dreftail greftail 0 0 sky130_fd_pr__nfet_01v8 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ source devices' total width, SC's total length

.control
set noaskquit

* GATE FOR 10 UA
dc Vgin 0.2 1.2 0.5m
meas dc vg_in find v(gin) when i(Vdin)=-10u
alter Vgin dc = $&vg_in
dc Vgrefin 0.2 1.2 0.5m
meas dc vg_refin find v(grefin) when i(Vdrefin)=-10u
alter Vgrefin dc = $&vg_refin
dc Vgtail 0.2 1.2 0.5m
meas dc vg_tail find v(gtail) when i(Vdtail)=-10u
alter Vgtail dc = $&vg_tail
dc Vgreftail 0.2 1.2 0.5m
meas dc vg_reftail find v(greftail) when i(Vdreftail)=-10u
alter Vgreftail dc = $&vg_reftail

* SATURATION MARGIN
op
let in1 = @m.xin1.xs.msky130_fd_pr__nfet_01v8[vds] - @m.xin1.xs.msky130_fd_pr__nfet_01v8[vdsat]
let in2 = @m.xin2.xs.msky130_fd_pr__nfet_01v8[vds] - @m.xin2.xs.msky130_fd_pr__nfet_01v8[vdsat]
let in3 = @m.xin3.xs.msky130_fd_pr__nfet_01v8[vds] - @m.xin3.xs.msky130_fd_pr__nfet_01v8[vdsat]
let in4 = @m.xin4.xs.msky130_fd_pr__nfet_01v8[vds] - @m.xin4.xs.msky130_fd_pr__nfet_01v8[vdsat]
let margin_in = in1
if in2 < margin_in
  let margin_in = in2
end
if in3 < margin_in
  let margin_in = in3
end
if in4 < margin_in
  let margin_in = in4
end
let tail1 = @m.xtail1.xs.msky130_fd_pr__nfet_01v8[vds] - @m.xtail1.xs.msky130_fd_pr__nfet_01v8[vdsat]
let tail2 = @m.xtail2.xs.msky130_fd_pr__nfet_01v8[vds] - @m.xtail2.xs.msky130_fd_pr__nfet_01v8[vdsat]
let margin_tail = tail1
if tail2 < margin_tail
  let margin_tail = tail2
end
let in_margin_mv = margin_in * 1000
let tail_margin_mv = margin_tail * 1000
print in_margin_mv tail_margin_mv

* OUTPUT RESISTANCE
alter @Vdin[acmag] = 1
alter @Vdrefin[acmag] = 1
alter @Vdtail[acmag] = 1
alter @Vdreftail[acmag] = 1
ac lin 1 1 1
let in_rout_ratio = real(i(Vdrefin)) / real(i(Vdin))
let tail_rout_ratio = real(i(Vdreftail)) / real(i(Vdtail))
print in_rout_ratio tail_rout_ratio

* TRANSCONDUCTANCE
alter @Vdin[acmag] = 0
alter @Vdrefin[acmag] = 0
alter @Vgin[acmag] = 1
alter @Vgrefin[acmag] = 1
ac lin 1 1 1
let in_gm_ratio = real(i(Vdin)) / real(i(Vdrefin))
print in_gm_ratio
.endc

.end
