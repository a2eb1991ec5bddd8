SC devices against a single nfet_01v8 of equal total length, 10 uA at 0.9 V drain
* Compared as in "Self-Cascode Structures Using Optional devices in Standard CMOS Technology",
* sections II.A and III.A (Table I)

.include ../ip/sc_nfet_in.spice
.include ../ip/sc_nfet_tail.spice

* SUPPLY AND DRAIN REFERENCE
vsup vdd 0 {vdd}
Vref dref 0 0.9

* Each drain takes 10 uA from vdd and a gate servo holds it at 0.9 V. The servo is filtered
* far below the 1 Hz AC point to hold the gate for AC, and the drain is driven for AC through
* a capacitor that is open at DC.

* INPUT SC, ONE PAIR SIDE
Iin vdd din 10u
Ein sin 0 din dref 1e6
Rin sin fin 1e9
Cfin fin 0 1e9
Vgin gin fin 0
Vdin acin 0 0
Cdin acin din 1e9
Xin1 din gin 0 0 sc_nfet_in
Xin2 din gin 0 0 sc_nfet_in
Xin3 din gin 0 0 sc_nfet_in
Xin4 din gin 0 0 sc_nfet_in

* INPUT REFERENCE
Irefin vdd drefin 10u
Erefin srefin 0 drefin dref 1e6
Rrefin srefin frefin 1e9
Cfrefin frefin 0 1e9
Vgrefin grefin frefin 0
Vdrefin acrefin 0 0
Cdrefin acrefin drefin 1e9
Xrefin drefin grefin 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ source devices' total width, SC's total length

* TAIL SC AT ITS OWN DENSITY
Itail vdd dtail 10u
Etail stail 0 dtail dref 1e6
Rtail stail ftail 1e9
Cftail ftail 0 1e9
Vgtail gtail ftail 0
Vdtail actail 0 0
Cdtail actail dtail 1e9
Xtail1 dtail gtail 0 0 sc_nfet_tail
Xtail2 dtail gtail 0 0 sc_nfet_tail

* TAIL REFERENCE
Ireftail vdd dreftail 10u
Ereftail sreftail 0 dreftail dref 1e6
Rreftail sreftail freftail 1e9
Cfreftail freftail 0 1e9
Vgreftail greftail freftail 0
Vdreftail acreftail 0 0
Cdreftail acreftail dreftail 1e9
Xreftail dreftail greftail 0 0 sky130_fd_pr__nfet_01v8 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ source devices' total width, SC's total length

.control
set noaskquit

* SATURATION MARGIN
op
print v(gin) v(grefin) v(gtail) v(greftail)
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
