.subckt trimref vdd vss vref ibias vbp

* SLICE OF VREF
* 40 mV across the top resistor, 2 uA from VREF; equal widths keep the ratio over corners
xrtop vref slice vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xrbot slice vss vss sky130_fd_pr__res_high_po w=0.35 l=521

* REPLICA PAIR
* Two input-pair units a side and two tail units, so 2.5 uA a unit as in the op-amp. Half a pair
* side's area keeps the replica's own offset, which scales the unit current, near 1.5 mV sigma.
xrepa0 vbp vref rtail vss sc_nfet_in
xrepa1 vbp vref rtail vss sc_nfet_in
xrepb0 rb slice rtail vss sc_nfet_in
xrepb1 rb slice rtail vss sc_nfet_in
xreptail0 rtail ibias vss vss sc_nfet_tail
xreptail1 rtail ibias vss vss sc_nfet_tail

* MIRROR
* xma's Vsd is the DAC diode's Vsg, only 0.43 V at ff_1v98_105, so the pair runs at W/L 4 for a Vdsat
* near 0.22 V there. 64 um2 a device keeps the mirror's share of the unit-current error near 1.5 %.
xmb rb rb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xma vbp rb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* DAC BIAS DIODE
* 158 units of the DAC's own stack carry the difference, so one unit is 1/158 of gm x slice (0.245 mV step at tt)

* UNIT ARRAY, typed out by scripts/unit_arrays.py
xdiode_0 vbp vbp vdd dac_unit
xdiode_1 vbp vbp vdd dac_unit
xdiode_2 vbp vbp vdd dac_unit
xdiode_3 vbp vbp vdd dac_unit
xdiode_4 vbp vbp vdd dac_unit
xdiode_5 vbp vbp vdd dac_unit
xdiode_6 vbp vbp vdd dac_unit
xdiode_7 vbp vbp vdd dac_unit
xdiode_8 vbp vbp vdd dac_unit
xdiode_9 vbp vbp vdd dac_unit
xdiode_10 vbp vbp vdd dac_unit
xdiode_11 vbp vbp vdd dac_unit
xdiode_12 vbp vbp vdd dac_unit
xdiode_13 vbp vbp vdd dac_unit
xdiode_14 vbp vbp vdd dac_unit
xdiode_15 vbp vbp vdd dac_unit
xdiode_16 vbp vbp vdd dac_unit
xdiode_17 vbp vbp vdd dac_unit
xdiode_18 vbp vbp vdd dac_unit
xdiode_19 vbp vbp vdd dac_unit
xdiode_20 vbp vbp vdd dac_unit
xdiode_21 vbp vbp vdd dac_unit
xdiode_22 vbp vbp vdd dac_unit
xdiode_23 vbp vbp vdd dac_unit
xdiode_24 vbp vbp vdd dac_unit
xdiode_25 vbp vbp vdd dac_unit
xdiode_26 vbp vbp vdd dac_unit
xdiode_27 vbp vbp vdd dac_unit
xdiode_28 vbp vbp vdd dac_unit
xdiode_29 vbp vbp vdd dac_unit
xdiode_30 vbp vbp vdd dac_unit
xdiode_31 vbp vbp vdd dac_unit
xdiode_32 vbp vbp vdd dac_unit
xdiode_33 vbp vbp vdd dac_unit
xdiode_34 vbp vbp vdd dac_unit
xdiode_35 vbp vbp vdd dac_unit
xdiode_36 vbp vbp vdd dac_unit
xdiode_37 vbp vbp vdd dac_unit
xdiode_38 vbp vbp vdd dac_unit
xdiode_39 vbp vbp vdd dac_unit
xdiode_40 vbp vbp vdd dac_unit
xdiode_41 vbp vbp vdd dac_unit
xdiode_42 vbp vbp vdd dac_unit
xdiode_43 vbp vbp vdd dac_unit
xdiode_44 vbp vbp vdd dac_unit
xdiode_45 vbp vbp vdd dac_unit
xdiode_46 vbp vbp vdd dac_unit
xdiode_47 vbp vbp vdd dac_unit
xdiode_48 vbp vbp vdd dac_unit
xdiode_49 vbp vbp vdd dac_unit
xdiode_50 vbp vbp vdd dac_unit
xdiode_51 vbp vbp vdd dac_unit
xdiode_52 vbp vbp vdd dac_unit
xdiode_53 vbp vbp vdd dac_unit
xdiode_54 vbp vbp vdd dac_unit
xdiode_55 vbp vbp vdd dac_unit
xdiode_56 vbp vbp vdd dac_unit
xdiode_57 vbp vbp vdd dac_unit
xdiode_58 vbp vbp vdd dac_unit
xdiode_59 vbp vbp vdd dac_unit
xdiode_60 vbp vbp vdd dac_unit
xdiode_61 vbp vbp vdd dac_unit
xdiode_62 vbp vbp vdd dac_unit
xdiode_63 vbp vbp vdd dac_unit
xdiode_64 vbp vbp vdd dac_unit
xdiode_65 vbp vbp vdd dac_unit
xdiode_66 vbp vbp vdd dac_unit
xdiode_67 vbp vbp vdd dac_unit
xdiode_68 vbp vbp vdd dac_unit
xdiode_69 vbp vbp vdd dac_unit
xdiode_70 vbp vbp vdd dac_unit
xdiode_71 vbp vbp vdd dac_unit
xdiode_72 vbp vbp vdd dac_unit
xdiode_73 vbp vbp vdd dac_unit
xdiode_74 vbp vbp vdd dac_unit
xdiode_75 vbp vbp vdd dac_unit
xdiode_76 vbp vbp vdd dac_unit
xdiode_77 vbp vbp vdd dac_unit
xdiode_78 vbp vbp vdd dac_unit
xdiode_79 vbp vbp vdd dac_unit
xdiode_80 vbp vbp vdd dac_unit
xdiode_81 vbp vbp vdd dac_unit
xdiode_82 vbp vbp vdd dac_unit
xdiode_83 vbp vbp vdd dac_unit
xdiode_84 vbp vbp vdd dac_unit
xdiode_85 vbp vbp vdd dac_unit
xdiode_86 vbp vbp vdd dac_unit
xdiode_87 vbp vbp vdd dac_unit
xdiode_88 vbp vbp vdd dac_unit
xdiode_89 vbp vbp vdd dac_unit
xdiode_90 vbp vbp vdd dac_unit
xdiode_91 vbp vbp vdd dac_unit
xdiode_92 vbp vbp vdd dac_unit
xdiode_93 vbp vbp vdd dac_unit
xdiode_94 vbp vbp vdd dac_unit
xdiode_95 vbp vbp vdd dac_unit
xdiode_96 vbp vbp vdd dac_unit
xdiode_97 vbp vbp vdd dac_unit
xdiode_98 vbp vbp vdd dac_unit
xdiode_99 vbp vbp vdd dac_unit
xdiode_100 vbp vbp vdd dac_unit
xdiode_101 vbp vbp vdd dac_unit
xdiode_102 vbp vbp vdd dac_unit
xdiode_103 vbp vbp vdd dac_unit
xdiode_104 vbp vbp vdd dac_unit
xdiode_105 vbp vbp vdd dac_unit
xdiode_106 vbp vbp vdd dac_unit
xdiode_107 vbp vbp vdd dac_unit
xdiode_108 vbp vbp vdd dac_unit
xdiode_109 vbp vbp vdd dac_unit
xdiode_110 vbp vbp vdd dac_unit
xdiode_111 vbp vbp vdd dac_unit
xdiode_112 vbp vbp vdd dac_unit
xdiode_113 vbp vbp vdd dac_unit
xdiode_114 vbp vbp vdd dac_unit
xdiode_115 vbp vbp vdd dac_unit
xdiode_116 vbp vbp vdd dac_unit
xdiode_117 vbp vbp vdd dac_unit
xdiode_118 vbp vbp vdd dac_unit
xdiode_119 vbp vbp vdd dac_unit
xdiode_120 vbp vbp vdd dac_unit
xdiode_121 vbp vbp vdd dac_unit
xdiode_122 vbp vbp vdd dac_unit
xdiode_123 vbp vbp vdd dac_unit
xdiode_124 vbp vbp vdd dac_unit
xdiode_125 vbp vbp vdd dac_unit
xdiode_126 vbp vbp vdd dac_unit
xdiode_127 vbp vbp vdd dac_unit
xdiode_128 vbp vbp vdd dac_unit
xdiode_129 vbp vbp vdd dac_unit
xdiode_130 vbp vbp vdd dac_unit
xdiode_131 vbp vbp vdd dac_unit
xdiode_132 vbp vbp vdd dac_unit
xdiode_133 vbp vbp vdd dac_unit
xdiode_134 vbp vbp vdd dac_unit
xdiode_135 vbp vbp vdd dac_unit
xdiode_136 vbp vbp vdd dac_unit
xdiode_137 vbp vbp vdd dac_unit
xdiode_138 vbp vbp vdd dac_unit
xdiode_139 vbp vbp vdd dac_unit
xdiode_140 vbp vbp vdd dac_unit
xdiode_141 vbp vbp vdd dac_unit
xdiode_142 vbp vbp vdd dac_unit
xdiode_143 vbp vbp vdd dac_unit
xdiode_144 vbp vbp vdd dac_unit
xdiode_145 vbp vbp vdd dac_unit
xdiode_146 vbp vbp vdd dac_unit
xdiode_147 vbp vbp vdd dac_unit
xdiode_148 vbp vbp vdd dac_unit
xdiode_149 vbp vbp vdd dac_unit
xdiode_150 vbp vbp vdd dac_unit
xdiode_151 vbp vbp vdd dac_unit
xdiode_152 vbp vbp vdd dac_unit
xdiode_153 vbp vbp vdd dac_unit
xdiode_154 vbp vbp vdd dac_unit
xdiode_155 vbp vbp vdd dac_unit
xdiode_156 vbp vbp vdd dac_unit
xdiode_157 vbp vbp vdd dac_unit

.ends trimref
