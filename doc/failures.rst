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
- **Op-amp gain 58 dB at ff_1v98_105 and 15 uA** (opamp_ac, load 8/1.5 um, drive 48/1.5 um).
  The first stage was limited by the mirror load's output conductance and the second stage by Rf,
  with only 35 uA in the drive at 15 uA. A short, wide drive (96/0.5 um) was tried and the gain fell
  to 32 dB at ff_1v98_105. That cause was not analysed further and the change was dropped.
  The load is now 20/4 um and the drive 40/1 um: 74.5 dB at tt, 78 dB at ss, 59.4 dB at ff.
  The ff row is still missed and stands in the pending list.
- **Tail and sink units out of saturation at ff_1v98_105** (first SC sizing, OUT at 0.37 V).
  The drain device of a short, narrow tail unit entered triode at the output. The tail unit was
  widened into weak inversion (source 32/2 um, drain 40/1 um), which works from 0.2 V.

Trim DAC
--------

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
- **The SR latch's start state could not be set with .ic and a parameter**, because ngspice's
  parameter substitution breaks the .ic line. The channel bench drives a short current pulse into
  the latch instead.
