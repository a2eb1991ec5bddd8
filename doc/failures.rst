Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix that was kept.
The figures come from schematic runs of the benches named.

Op-amp and compensation
-----------------------

- **Loop phase margin 52.5 deg at ff_1v98_105** (tia_loop, first Rz of about 5 kOhm).
  The zero of Rz sat near 80 MHz, far above the second-stage pole at 15 uA of photocurrent.
  Rz was raised. At about 9 kOhm the unity-gain phase fell to 43 deg at ss_1v62_m40 (opamp_ug),
  because cold high-resistance poly moved the zero low and pushed that loop's crossover past 30 MHz.
  Rz is now 7 um of res_high_po (about 8 kOhm with the switch), which gives 55.2 deg at ff_1v98_105
  and 50.9 deg at ss_1v62_m40. Both rows are met, with little margin.
- **Op-amp gain short of 68 dB at ff_1v98_105 and 15 uA** (opamp_ac). Three attempts are recorded:

  1. Load 8/1.5 um, drive 48/1.5 um: 68.5 dB at tt, 71.8 dB at ss, 58.2 dB at ff. The first stage
     (40 dB at ff) is limited by the mirror load's output conductance, the second (19 dB) by Rf on a
     drive that carries only 35 uA at 15 uA.
  2. Load 10/2 um, drive 96/0.5 um: the gain fell to 32.5 dB at ff and the unity-gain phase at ss
     to 17 deg. The cause was not analysed further and the change was dropped.
  3. Load 20/4 um, drive 40/1 um: 74.6 dB at tt, 78.3 dB at ss, 59.2 dB at ff (final figures).

  At ff the load still sits at 0.41 V of Vsd against a 0.29 V saturation voltage at 15 uA, and Rf
  (36 kOhm there) loads the second stage. The row stands in the pending list with this figure.
- **Tail and sink units out of saturation at ff_1v98_105** (first SC sizing, OUT at 0.37 V).
  The drain device of a short, narrow tail unit entered triode at the output. The tail unit was
  widened into weak inversion (source 32/2 um, drain 40/1 um), which works from 0.2 V.

Trim DAC
--------

- **Trim step and range over mismatch** (rows trim_step_mismatch and trim_range_mismatch, ten samples
  at each corner). Three attempts are recorded:

  1. One replica unit a side, 27 mV slice, DAC unit 1/10 um: largest step 0.43 mV (3 of 30 samples
     over 0.4 mV), smallest range 12.8 mV.
  2. DAC unit 0.5/20 um, two replica units a side, 12 um2 mirror: 0.406 mV and 12.6 mV.
  3. DAC unit 1/20 um (20 um2), 40 mV slice: 0.386 mV and 13.4 mV. Both rows are met, the step with
     little margin. The largest steps sit at major carries, where the unit mismatch adds up.
- **Decisions disturbed by the output's swing** (channel at ss_1v62_m40, one of ten samples calibrated
  to 0.60 mV). In the decide phase OUT swings rail to rail. The gate-drain charge of the ten sink
  units kicked the IBIAS line shared with the tail and the trim reference, and the op-amp reversed
  its output late in the 500 ns phase. With a 4 us clock the same sample calibrated to 0.04 mV, which
  pointed at settling. The sink now takes its gate through 100 kOhm, and all 30 samples calibrate
  within half a step.
- **Binary bits drawn as one device with nf fingers carried 20 % too much current.**
  The kit model's threshold correction uses the device's total width, so a 64-finger device is not
  64 unit devices. Each bit is now the unit device with mult and m, which keeps the unit geometry and
  scales the mismatch draw.
- **Largest step 0.36 mV at ff_1v98_105** with 50 DAC units in the reference diode.
  The diode now has 56 units, giving 0.25 mV at tt and 0.28 mV at ff.

Latch and switches
------------------

- **The latch repeated its last decision.** The NAND SR latch loaded the two StrongARM outputs
  differently in each state. Equal inverters between them fixed it.
- **Wrong decision at +1 mV with a wide input pair.** Kickback charge sat on OUT's 1 pF while VREF
  recovered through its source resistance. The input pair is now minimum width.
- **Regeneration took 1.9 ns at ss_1v62_m40.** Standard-threshold cross-coupled devices barely turn
  on near 0.8 V. Both pairs are lvt now, and the latch takes 1.14 ns there.
- **Unity-gain phase only 1.4 ns behind the latch at tt** with four delay gates. The chain is now ten
  kit delay gates (channel bench, ug_after_latch figures).

Controller and co-simulation
----------------------------

- **Code 0 at time zero.** The Verilated model starts every flop at 0 and applies an asynchronous
  reset only at an edge. The wrapper gives the reset line a falling edge at the first evaluation.
- **vlnggen exits with status 0 when Verilator or g++ fails.** The make rule empties the build folder
  first and fails when the library is missing afterwards.

Benches
-------

- **Loop gain read as 29 MHz crossover** in tia_loop. The two copies of the channel that take the
  voltage and current injections shared one VREF source, so each disturbed the other. Each copy now
  has its own reference.
- **Op-amp gain read as 46 dB** in opamp_ac. IN was held at AC ground through VREF's 200 Ohm source,
  so VREF, the non-inverting input, moved with OUT. IN is now grounded for AC directly.
- **The SC device bench was refused by the sign-off run** because it had no supply that follows the
  corner. Its drain current now comes from a supply at {vdd}, with the gate servoed so the drain sits
  at 0.9 V.
- **Every decision was counted as wrong** in the channel bench's first decision check. A ">" in a
  control-language let statement is output redirection in ngspice. The comparison uses "gt".
- **opamp_ac stopped with an ngspice error** after the replica was widened, because its list of SC
  units still named the old replica instances. The list follows the new names.
- **The SR latch's start state could not be set with .ic and a parameter**, because ngspice's
  parameter substitution breaks the .ic line. The channel bench drives a short current pulse into
  the latch instead.

Layout
------

These figures come from the extracted core (`signoff extract` and the core's sign-off configuration).

- **Extra device on vbp in LVS.** The DAC array has one more slot than units, and the spare was
  first drawn with its drain on vdd and its gate on vbp. netgen kept it, so the layout had 33 classes
  of pfet_01v8_lvt against 32 in the schematic. The spare's gate now goes to vdd, and a two-unit
  cell may carry a different gate net on each finger.
- **rpm.2 between the resistors** (KLayout, three places). The four resistors stood 1 um apart in
  their row, which left their rpm regions about 0.5 um apart against 0.84 um. Each resistor now
  keeps 0.5 um more on each side.
- **Wiring capacitance on the op-amp's nodes.** With the vertical met1 spines to the right of the
  DAC array, every track of the short analog rows ran some 300 um across to them, and the extraction
  gave 305 fF on d1, 412 fF on d2 and 298 fF on OUT. The spines now stand left of the rows, with d1,
  d2 and OUT nearest, which gives 65 fF, 137 fF and 239 fF. Of OUT's share, 95 fF is the
  extraction's own coupling from the MIM's bottom plate to its top plate.
- **opamp_ac gives no figure on the extracted core.** Its loop of self-cascode saturation margins
  reads @m device parameters, which the extracted netlist does not have, and every such line is an
  ngspice error. This is still open. A copy of the bench without that loop gives 74.6 dB at
  tt_1v80_27, 78.2 dB at ss_1v62_m40 and 59.0 dB at ff_1v98_105 on the extracted core.
