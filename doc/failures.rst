Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix that was kept.
The figures come from schematic runs of the benches named.

Op-amp and compensation
-----------------------

The second revision of the op-amp moved the gain from the second stage into the first. The drive is
now denser than the mirror load, so d2 sits below d1 and xload2 is well saturated at every corner.
The compensation was raised to hold the loop margin with the drawn core's estimated parasitics in
the schematic (25 fF on d1 and d2, 30 fF on the tail and 20 fF on OUT inside the op-amp).

Hand analysis
~~~~~~~~~~~~~

We use A1 = gm1 / (gds_in + gds_load2) and A2 = gm2 / (gds_drive + gds_sink + 1/Rf). An SC unit's
output conductance is taken as gds_S gds_D / gm_D, and gm1 as four source devices. The printed values
come from opamp_op at ff_1v98_105 and 15 uA (schematic). The first revision was printed with its
own wire loads (5 fF on d1 and d2). Rf is 36.1 kOhm there (channel, tz_kohm), so 1/Rf is 27.7 uA/V.

.. list-table::
   :header-rows: 1

   * - Quantity
     - First revision
     - Second revision
   * - Drive and sink
     - 40/1 um, 10 units (50 uA)
     - 40/2.5 um, 14 units (70 uA)
   * - d1, d2 (V)
     - 1.420, 1.569
     - 1.422, 1.300
   * - Input unit, source device gm, gds (uA/V)
     - 41.5, 1.40
     - 41.8, 1.51
   * - Input unit, drain device gm, gds (uA/V)
     - 48.7, 0.72
     - 49.2, 0.80
   * - xload2 Vsd, Vdsat (mV)
     - 410, 293
     - 679, 292
   * - xload2 gds (uA/V)
     - 1.46
     - 0.25
   * - Drive gm, gds (uA/V)
     - 282, 3.91
     - 256, 1.14
   * - Drive Vdsat (mV)
     - 205
     - 386
   * - Sink unit, source device gds, drain device gm, gds (uA/V)
     - 5.63, 99.8, 1.39
     - 5.63, 99.8, 1.39
   * - gm1, gds_in (uA/V)
     - 166, 0.08
     - 167, 0.10
   * - A1
     - 40.6 dB
     - 53.7 dB
   * - gds_sink (uA/V)
     - 0.78
     - 1.10
   * - A2
     - 18.8 dB
     - 18.6 dB
   * - A1 + A2
     - 59.4 dB
     - 72.3 dB
   * - opamp_ac.gain_db
     - 59.2 dB
     - 72.3 dB

In the first revision the drive (W/L 40 at 35 uA) needed only 0.41 V of Vsg, less than the load's
0.56 V, so xload2 sat 0.12 V above its saturation voltage and took 95 % of the conductance at d2.
The drive now has W/L 16, which is denser than the load (W/L 5 at about 10 uA) even at 55 uA, so
its Vsg exceeds the load's and d2 moves below d1. gds_load2 falls from 1.46 to 0.25 uA/V and the
first stage gains 13 dB.

The second stage stays near 18.6 dB. Rf takes 27.7 of the 29.9 uA/V at OUT, so A2 is close to
gm2 Rf, and gm2 only follows the drive's current at a fixed overdrive. The 20 uA added to the sink
holds gm2 at the higher overdrive, and the supply current limit bounds any further step.

The drive's larger gate (100 um2) and the higher wire loads cost loop margin, which the compensation
recovers. Cc is 40 x 40 um (3.22 pF at tt), Rz is 8.5 um of res_high_po (9.4 kOhm at tt, plus the
switch) and Cf is 30 x 30 um (1.82 pF at tt). The larger Cc lowers the op-amp's unity-gain frequency,
which helps both loops, and the larger Cf moves the feedback zero from 2.6 MHz to 2.2 MHz at tt.

Results
~~~~~~~

Schematic runs of the second revision, worst over the photocurrents each bench sweeps. The extra
loads column is tia_loop with 50 fF more on OUT, 30 fF more on INN and 100 fF more on IN than the loop
fixture's wire loads, run from a local copy of the fixture that is not kept in the project.

.. list-table::
   :header-rows: 1

   * - Corner
     - opamp_ac (dB)
     - tia_loop (deg)
     - tia_loop, extra loads (deg)
     - opamp_ug (deg)
     - tia_ac (MHz)
     - opamp_op margin (mV)
   * - tt_1v80_27
     - 76.6
     - 79.6
     - 78.6
     - 68.2
     - 2.33
     - 42.9
   * - ss_1v62_m40
     - 78.5
     - 95.2
     - 94.4
     - 60.2
     - 1.82
     - 48.4
   * - ff_1v98_105
     - 72.3
     - 63.7
     - 62.8
     - 68.5
     - 3.10
     - 32.0
   * - tt_1v62_105
     - 73.0
     - 77.3
     - 76.3
     - 72.0
     - 2.21
     - 26.5
   * - tt_1v98_m40
     - 79.1
     - 84.4
     - 83.4
     - 61.6
     - 2.38
     - 56.8
   * - ss_1v62_105
     - 73.0
     - 87.4
     - 86.4
     - 71.2
     - 1.69
     - 20.4
   * - ss_1v98_m40
     - 79.5
     - 95.2
     - 94.5
     - 55.7
     - 1.82
     - 51.4
   * - ff_1v62_105
     - 71.5
     - 65.0
     - 64.0
     - 69.6
     - 3.07
     - 32.0
   * - ff_1v98_m40
     - 78.0
     - 71.2
     - 70.2
     - 65.6
     - 3.29
     - 62.1
   * - sf_1v62_105
     - 73.0
     - 75.1
     - 74.1
     - 75.6
     - 2.24
     - 29.7
   * - sf_1v98_m40
     - 79.4
     - 86.1
     - 85.0
     - 65.2
     - 2.36
     - 59.8
   * - fs_1v62_105
     - 70.5
     - 78.1
     - 77.1
     - 64.0
     - 2.14
     - 23.3
   * - fs_1v98_m40
     - 78.2
     - 84.6
     - 83.9
     - 52.8
     - 2.34
     - 53.7

tia_dc.inl_mv stays at or below 0.003 mV at every corner, and tia_noise gives 1.14 nA at tt_1v80_27. The channel bench (nominal run, no mismatch
samples) gives 105.2 uA of supply current at tt_1v80_27 against 85.1 uA before.

The channel still calibrates. These are channel runs of the second revision (schematic), nominal
unless a sample is named.

.. list-table::
   :header-rows: 1

   * - Corner and sample
     - Offset after calibration (mV)
     - Untrimmed offset (mV)
     - Calibration time (us)
     - Final code
     - Supply current (uA)
   * - tt_1v80_27
     - 0.015
     - 0.260
     - 9.75
     - 65
     - 105.2
   * - ss_1v62_m40
     - 0.014
     - 0.239
     - 9.75
     - 65
     - 105.5
   * - ff_1v98_105
     - 0.101
     - 0.421
     - 9.75
     - 66
     - 105.7
   * - ff_1v98_105, seed 1, sample 1
     - 0.103
     - 0.458
     - 9.75
     - 63
     - 106.7
   * - ff_1v98_105, seed 1, sample 2
     - 0.090
     - 0.920
     - 9.75
     - 60
     - 105.1
   * - ss_1v62_105
     - 0.070
     - 0.430
     - 9.75
     - 66
     - 115.5
   * - ff_1v62_105
     - 0.062
     - 0.452
     - 9.75
     - 66
     - 105.5

Attempts that failed
~~~~~~~~~~~~~~~~~~~~

- **Loop phase margin 52.5 deg at ff_1v98_105** (tia_loop, first revision, first Rz of about 5 kOhm).
  The zero of Rz sat near 80 MHz, far above the second-stage pole at 15 uA of photocurrent. At about
  9 kOhm the unity-gain phase fell to 43 deg at ss_1v62_m40 (opamp_ug), because cold high-resistance
  poly moved the zero low and pushed that loop's crossover past 30 MHz. The first revision kept 7 um
  of res_high_po with Cc at 2 pF, for 55.2 deg and 50.9 deg.
- **Op-amp gain short of 68 dB at ff_1v98_105 and 15 uA** (opamp_ac, first revision). Three attempts
  were recorded on the first revision:

  1. Load 8/1.5 um, drive 48/1.5 um: 68.5 dB at tt, 71.8 dB at ss, 58.2 dB at ff. The first stage
     (40 dB at ff) is limited by the mirror load's output conductance, the second (19 dB) by Rf on a
     drive that carries only 35 uA at 15 uA.
  2. Load 10/2 um, drive 96/0.5 um: the gain fell to 32.5 dB at ff and the unity-gain phase at ss
     to 17 deg. The cause was not analysed further and the change was dropped.
  3. Load 20/4 um, drive 40/1 um: 74.6 dB at tt, 78.3 dB at ss, 59.2 dB at ff. A longer load (20/8 um)
     gave 52.7 dB at ff.

  The second revision meets the row, as analysed above. The attempts on the way, all with the higher
  wire loads, were these:

  4. Drive 40/2 um, 14 sink units, Cc 2.05 pF, Rz 7 um, Cf 1.52 pF: 71.8 dB at ff_1v98_105 but
     69.7 dB at fs_1v62_105, and the loop margin fell to 51.1 deg at ff_1v98_105 (50.3 deg with the
     extra loads), with the larger drive gate on d2 and the higher wire loads.
  5. The same with Rz at 10 um and at 13 um: the loop reached 58.0 and 64.2 deg at ff_1v98_105, but
     the unity-gain phase fell to 40.5 and 21.9 deg at ss_1v62_m40. Rz alone cannot serve both loops,
     so Cc was raised instead.
  6. Cc 3.22 pF, Cf 1.82 pF, Rz 7.5 um and a shorter drive (40/1.5 um) for more gm2: 69.7 deg of loop
     margin with the extra loads at ff_1v98_105, but 67.6 dB at fs_1v62_105. The shorter drive's Vsg
     fell below the load's again and xload2 lost its margin.
  7. Drive 40/2.5 um with 13 sink units: 69.5 dB at fs_1v62_105, so 14 units were kept.
  8. Rz at 9.5 um: the loop gained 3 deg at ff_1v98_105, but the unity-gain phase fell to 46.9 deg at
     ss_1v98_m40 and 46.0 deg at fs_1v98_m40, where cold poly and the high supply give the fastest
     op-amp. Rz is 8.5 um.

- **Tail and sink units out of saturation at ff_1v98_105** (first SC sizing, OUT at 0.37 V).
  The drain device of a short, narrow tail unit entered triode at the output. The tail unit was
  widened into weak inversion (source 32/2 um, drain 40/1 um), which works from 0.2 V.

Trim DAC
--------

The step is 2 Iu / gm1. The replica pair (two input units a side) turns the 40 mV slice into a current
difference Idiff of about gm1 x slice / 2, and the diode of N = 158 DAC units takes it, so Iu = Idiff / N and
the step is close to slice / N (0.253 mV), less the pair's compression at 40 mV. The trim bench gives
0.245 mV at tt_1v80_27, 0.243 mV at ss_1v62_m40 and 0.247 mV at ff_1v98_105 (schematic, nominal,
stacked unit). Margins below are |Vds| - |Vdsat| as printed by trim_op at codes 0, 64 and 127
(schematic, nominal).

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
  64 unit devices. Each bit then became the unit device with mult and m, which keeps the unit geometry
  and scales the mismatch draw. Since the stacked unit, every unit is its own instance.
- **Largest step 0.36 mV at ff_1v98_105** with 50 DAC units in the reference diode.
  The diode now has 56 units, giving 0.25 mV at tt and 0.28 mV at ff.
- **Mirror at its knee at ff_1v98_105** (trim_op, schematic). xma (4/3 um) had Vsd 0.349 V against Vdsat
  0.345 V (4.3 mV of margin), gm 15.3 uA/V and gds 2.05 uA/V at 3.19 uA, while xmb had gds 0.199 uA/V.
  xma's Vsd is the DAC diode's Vsg, and the diode (1/20 um units at 21.5 nA, gm/Id 9.5) needs only 0.349 V
  there. The extra current through xma's gds grew with temperature, and the design review's trim runs at
  ff gave a range 7.9 % higher at 105 C than at -40 C. We kept the diode and lowered the mirror's Vdsat instead. At W/L 4
  (16/4 um) trim_op prints for xma gm 25.8 uA/V, gds 0.58 uA/V, Vsd 0.344 V and Vdsat 0.216 V at ff
  (128 mV of margin), and gm 35.0 uA/V, gds 0.119 uA/V, Vsd 0.780 V and Vdsat 0.127 V at ss_1v62_m40.
  The range at ff now moves from 15.12 mV at -40 C to 15.61 mV at 105 C (+3.3 %), and what is left is the
  replica pair's compression at 40 mV, which eases as the pair's gm/Id falls with temperature.
- **Largest step at 3 sigma over 0.4 mV** (trim, schematic, 30 seeds from seed 10001 at ss_1v62_m40).
  The largest step sits at the 63 to 64 carry, where the error of bit 6 against bits 0 to 5 has a sigma of
  sqrt(127) unit sigmas. The kit gives pfet_01v8_lvt a threshold mismatch of 10.89 mV um / sqrt(WL),
  2.44 mV for the 1/20 um unit. trim_op prints the unit's gm/Id as 12.8 at ss_1v62_m40 (0.340 uA/V at
  26.6 nA) and 9.5 at ff_1v98_105, so the unit sigma is 3.1 % at ss and 2.3 % at ff, and the carry's
  sigma 35 % of a step at ss. The runs agree: range_low_mv - range_high_mv, which is the carry step, has a
  mean of 0.271 mV and a sigma of 0.099 mV. Three attempts are recorded:

  1. Mirror at 16/4 um alone: largest step mean 0.308 mV, sigma 0.049 mV, mean + 3 sigma 0.455 mV
     (0.457 mV before), range mean - 3 sigma 13.19 mV (13.16 mV before). Seed 10008 gives 0.408 mV and
     seed 10016 0.493 mV, so the ten-sample row trim_step_mismatch also misses with these seeds.
  2. Wider units at L = 20 um (trim_op operating points, the diode resized with them): gm/Id at
     ss_1v62_m40 rises to 15.8 at W = 2 um and 18.3 at W = 4 um, so the unit sigma only falls to 2.7 %
     and 2.2 %. At W = 4 um the carry's sigma is still about 25 % (mean + 3 sigma near 0.44 mV, an
     estimate), for four times the array's area, and xma's margin at ff falls to 43 mV.
  3. Narrower units (W = 0.5 um): gm/Id 9.9 at ss, unit sigma 3.4 %, worse.

  Iu is fixed by the step (Iu = step x gm1 / 2, 26.6 nA at ss), and 20 um is the longest length the
  pfet_01v8_lvt model has. In strong inversion the unit's current sigma then goes as 1 / (L sqrt(Iu)) and
  does not depend on W, so no unit size in this structure reaches the 1.4 % that a 3-sigma step of
  0.4 mV needs. Reaching it takes about 45 um of effective length (two or three units in series), a
  larger gm1 in the op-amp, or a segmented bit 6. We took the stack:

  4. Two 1/20 um units in series (dac_unit), for every DAC unit and every unit of the reference
     diode: largest step over ten samples 0.297 mV at ss_1v62_m40 in the CI run (0.386 mV before), and over 100
     seeds a mean of 0.275 mV with a sigma of 0.028 mV, so 0.359 mV at 3 sigma. The analysis and the runs are
     under Stacked unit below.

Stacked unit
~~~~~~~~~~~~

Every DAC unit (the 127 bit units, xsrcfix and xsrchalf) and each of the 158 units of the reference
diode is one dac_unit: two 1/20 um pfet_01v8_lvt in series with their gates tied, xa from vdd to the
middle node and xb from there to the drain. The pair acts as one device 40 um long. xa has nearly the
whole Vsg across its gate but only a small Vsd, so it runs in triode, and xb holds the saturation.
scripts/unit_arrays.py types out the repeated instances, because m= on a subcircuit of the project can
be dropped by ngspice and copies made with m share one mismatch draw.

Hand analysis
^^^^^^^^^^^^^

We worked the stack out from the single unit's figures before running it.

- Iu stays where the step puts it (26.6 nA at ss_1v62_m40, 20.7 nA at ff_1v98_105), so doubling L
  doubles the inversion coefficient. The single unit's gm/Id (12.8 at ss, 9.5 at ff) puts it near
  IC = 6 at ss and 3.7 at ff in the EKV interpolation, and at twice those gm/Id falls to about 9.6 at
  ss and 7.2 at ff. The square law alone would give 9.1 and 6.7.
- Two 20 um2 gates average two threshold draws, so the stack's threshold sigma is
  10.89 mV / sqrt(40) = 1.72 mV.
- The unit's current sigma is gm/Id times that, 1.65 % at ss and 1.24 % at ff (3.1 % and 2.3 % for the
  single unit).
- The carry's sigma is sqrt(127) unit sigmas, 18.6 % of a step at ss and 14.0 % at ff. On the nominal
  steps of 0.244 mV and 0.250 mV, the carry at 3 sigma comes to 0.380 mV at ss and 0.355 mV at ff.
  The largest of the 127 steps sits somewhat above the carry alone, so we expected ss to land close
  to the limit and kept a third device in series as the next attempt.
- A unit's drain sits one switch drop (about 10 mV for bit 6) above d1 or d2. The least room is at
  ff_1v98_105 with the unit on d1, 1.98 V - 1.42 V = 0.56 V. In square law the stack gives xb an
  overdrive of Vov / sqrt(2), the single unit's own, and leaves 0.29 Vov across xa, about 70 mV at ff.
  With xb's Vdsat near the single unit's 0.17 V the stack needs about 0.24 V, which leaves some 0.3 V.
- The diode's Vsg rises by the extra overdrive, 0.41 times the single unit's Vdsat, or 50 to 70 mV.
  That voltage is xma's Vsd, so the mirror gains margin, and the replica pair's drain at vbp loses
  the same.

Operating point
^^^^^^^^^^^^^^^

trim_op (schematic, nominal) prints these for the bit 6 unit xsrc6_0 at code 64. The stack's gm/Id
folds xb's gm and body gm through xa's conductance, and the unit sigma is that gm/Id times 1.72 mV.
The margins are the worst over codes 0, 64 and 127.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt_1v80_27
     - ss_1v62_m40
     - ff_1v98_105
   * - Unit current (nA)
     - 23.32
     - 26.38
     - 20.36
   * - xb gm (uA/V), gds (nA/V)
     - 0.257, 0.367
     - 0.343, 0.437
     - 0.199, 0.431
   * - xb Vsd, Vdsat (V)
     - 0.664, 0.144
     - 0.767, 0.120
     - 0.487, 0.167
   * - xa Vsd (mV)
     - 60.3
     - 51.4
     - 68.5
   * - Stack gm/Id (1/V)
     - 8.44
     - 9.92
     - 7.48
   * - Unit sigma (%)
     - 1.45
     - 1.71
     - 1.29
   * - DAC bias diode Vsg (V), single unit before
     - 0.647, 0.572
     - 0.844, 0.780
     - 0.429, 0.344
   * - xma margin (mV), single unit before
     - 478, 403
     - 717, 653
     - 212, 128
   * - trimdac_margin_mv (xb of one unit a bit, fixed and half units)
     - 520
     - 648
     - 320
   * - trimref_margin_mv (replica self-cascodes, mirror, one diode unit's xb)
     - 42.7
     - 46.2
     - 31.8

The stack's gm/Id came out 3 to 4 % above the estimate, and xa's drop and xb's margins follow the
analysis. The diode's Vsg rose by 64 to 85 mV, a little more than estimated. The replica pair's drain
margin at ss_1v62_m40 fell from 434 mV to 371 mV with the lower vbp. The tightest trimref figures are
still the source devices of the replica self-cascodes, which the stack does not touch.

Trim over mismatch
^^^^^^^^^^^^^^^^^^

All runs are on the schematic. The ten-sample rows come from
``signoff sim signoff/ermtrimtia.toml trim --corner tt_1v80_27,ss_1v62_m40,ff_1v98_105 --schematic --samples 10 -j 2``.
The carry step is range_low_mv - range_high_mv of each sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - trim_step (mV)
     - trim_range (mV)
     - Largest step over 10 samples (mV)
     - Smallest range over 10 samples (mV)
     - Carry step mean, sigma (mV)
   * - tt_1v80_27
     - 0.245
     - 15.24
     - 0.291
     - 14.70
     - 0.260, 0.031
   * - ss_1v62_m40
     - 0.243
     - 15.07
     - 0.293
     - 14.62
     - 0.255, 0.038
   * - ff_1v98_105
     - 0.247
     - 15.40
     - 0.289
     - 14.82
     - 0.268, 0.027

All four rows (trim_step, trim_range, trim_step_mismatch, trim_range_mismatch) are met at the three
corners. The largest step over mismatch fell from 0.386 mV to 0.293 mV.

The seed record (doc/trim_mismatch.rst, ``make trim-seeds``, schematic, with the cascoded bit
sources, seeds 10001 to 10100 at each corner) gives these figures at 3 sigma. Both corners hold, and
ff_1v98_105 has the smaller carry sigma, as the hand analysis above expects.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step, mean / sigma / worst (mV)
     - At 3 sigma (mV)
     - Smallest range, mean / sigma / worst (mV)
     - At 3 sigma (mV)
   * - ss_1v62_m40
     - 0.275 / 0.028 / 0.383 (seed 10052)
     - 0.359
     - 14.89 / 0.70 / 12.51
     - 12.79
   * - ff_1v98_105
     - 0.265 / 0.020 / 0.341 (seed 10052)
     - 0.325
     - 15.27 / 0.72 / 12.86
     - 13.12

Cost
^^^^

The stack doubles the gate area of the DAC array and of the diode, and the ten multiplied devices
of the single units become 574 devices in the core. Every DC point of the trim bench's code sweep
falls back on gmin stepping, before and after the change (450 to 530 Newton iterations a point in a
copy of the ss run deck cut to 17 codes, read with ngspice's rusage), so the bench's time grows with
the device count.
One trim run at ss_1v62_m40 took about 195 s on one thread against 20 s for the same deck with the
single units, and one channel run at tt_1v80_27 takes 139 s. KLU brought the trim run to 110 to
125 s (see Benches).


Cascoded bit sources
~~~~~~~~~~~~~~~~~~~~

- **Cascode bias for the bit sources** (cas_op scratch bench, then trim_op, schematic, code 127 with
  every bit on d1, 13 corners: the three locked ones and the ten crossings). The unit stack and its
  cascode share vdd - V(d1), which is only 0.51 V at fs_1v62_105. The stack needs about 0.19 V and
  the cascode, in weak inversion, about 0.1 V. vcas comes from xbias, a pfet_01v8_lvt diode of
  0.42 um width on 1 uA, whose overdrive above the cascodes' threshold sets the stack's Vsd.
  Four attempts are recorded:

  1. xbias at L = 1 um, cascodes one finger each: bit 6's stack margin 3.9 mV at fs_1v98_m40. The
     8 um single-finger cascode of bit 6 sat 60 mV higher in Vsg than the 1 um cascode of bit 3 at
     the same current density, through the model's width dependence of the threshold.
  2. Cascodes of bits 4 to 6 in 1 um fingers, xbias at L = 1.4 um: bits 3 to 6 now agree, but
     bit 6's cascode margin was 5.7 mV at fs_1v62_105.
  3. xbias at L = 1.1 um, with bits 0 and 1 on longer cascodes (L = 1.7 and 0.85 um) for the same
     current density: their thresholds rose, and bit 0's stack margin fell to 12 mV at fs_1v98_m40.
  4. xbias at L = 1 um, bits 0 and 1 at 0.42/0.7 and 0.42/0.5 um: worst cascode margin 50 mV
     (bit 3, fs_1v62_105) and worst stack margin 52 mV (bit 6, fs_1v98_m40). This is kept.

  trim_op now judges the cascodes and the bias sink with the units, and trimdac_margin_mv is 55.4 mV
  at ff_1v98_105 (schematic, nominal, worst over codes 0, 64 and 127). The bias adds 1 uA of supply.

- **Calibrated offset near its limit at ff_1v98_105** (CI run of commit 048a51d, whole channel on the
  extracted core). The worst of ten samples was 0.597 mV against 0.6 mV, where the single-unit DAC
  without cascodes gave 0.136 mV. The cause was wiring coupling in the drawn core, and the fix is in
  the layout notes below.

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
- **The trim bench slowed tenfold with the stacked unit** (about 195 s a run at ss_1v62_m40 against
  20 s). Every point of its code sweep ends in gmin stepping. With KLU and noopiter the figures agree
  to eight digits (an operating point a code, ss_1v62_m40) and a run takes 110 to 125 s. KLU alone
  stops the channel's transient at its operating point (timestep too small), so the options stay on
  the trim bench.
- **The crossing table was not written.** scripts/crossings.py asked for a value of every row whose
  bench ran, including the rows over mismatch samples, which the crossing run (nominal sample only)
  never has. It now leaves those rows out, and the table reads the existing run.
- **Small figures read as missing** (tia_dc.inl_mv). The deviation from the best-fit line is
  honestly near 1 uV at tt and ss, and signoff took such a value as "not measured" at some corners.
  The bench now declares it as_printed.
- **The CPU table would have stopped with a NameError** on a log older than its command. When it
  learned to read command benches, its timing function took the command file in place of the folder,
  and the message still named the folder. It names the command's folder now, with a test.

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
- **opamp_ac gave no figure on the extracted core.** Its loop of self-cascode saturation margins
  read @m device parameters, which the extracted netlist does not have. The margins moved to
  opamp_op, which places the op-amp, trim reference and DAC as blocks and so stays on the schematic,
  and opamp_ac keeps the gain alone.
- **Loop margin lost on the DAC's bit nets** (tia_loop, extracted core, ff_1v98_105). With every bit
  spread over the whole array, the bit nets ran through almost every channel of the DAC rows and the
  extraction gave 933 fF on s6, 937 fF on s5 and 580 fF on s4, of which 388 fF coupled s5 to s6.
  The steering switches are in triode, so each bit net hangs on d1 or d2 through some kOhm, and at
  code 64 s6 sits on d1 while s0 to s5 sit on d2. The loop margin fell from 64.6 deg (schematic) to
  41.7 deg at 15 uA. Removing the capacitance of the bit nets alone from the extracted netlist gave
  it back, and 0.3 pF added to d1 or d2 on the schematic costs about 3 deg.

  1. Bits grouped by rows, each still point-symmetric about the array's centre, with the tracks of
     the DAC channels at 1.2 um pitch. s6 fell to 410 fF and the s-to-s coupling to 42 fF, but the
     nets on d2 still added up to about 0.9 pF, and the margin was 53.5 deg.
  2. A cascode per bit source (pfet_01v8_lvt, L = 0.5 um, width in proportion to the bit current)
     between the bit net and its switch pair, biased from vcas. The bit net's capacitance now sits
     on the cascode's source, where it no longer loads d1 or d2, and the loop margin is 62.0 deg on
     the extracted core (65.2 deg on the schematic).
- **LVS mismatch on the trim mirror** (core sign-off run). After the mirror moved to 16/4 um in two
  fingers, the layout's size table still drew 4/3 um, and netgen reported xma and xmb as W=16 L=4
  against W=4 L=3. The table now follows the schematic, and LVS matches.
- **Decide-phase charge from dec and decb** (channel, extracted core, ff_1v98_105, sample 3 of the
  CI run of commit 048a51d, which gave 0.597 mV after calibration). The calibrated offsets of the ten
  samples were all positive (0.19 to 0.60 mV), where rounding should centre them on zero. At the
  start of each decide phase OUT jumped 93 mV down and vcas 93 mV down, and OUT then needed most of
  the phase to come back, so the sign at the strobe followed the jump more than the residual. The
  same deck on the schematic core showed no jump (vcas moved 0.4 mV) and gave 0.113 mV. The
  extraction had 7.3 fF from dec to d2, where the dec track ran beside d2 in the load row's gate
  channel for 66 um, and 13.1 fF from the DAC's local decb to vcas in the steering row. The 14.5 fC
  that dec brings onto d2 stands for about 0.17 mV at the input over the 500 ns decide phase, with
  gm1 at 167 uA/V. Each channel now puts its quiet nets nearest the row, then a supply track over
  their whole span, then the code and phase lines, and the vertical spines follow the same order.
  The extraction gives 0.14 fF from dec to d2, 0.31 fF from decb to vcas and at most 3.5 fF from
  all the switching nets together to any quiet net. The core still passes DRC and LVS, and OUT now
  moves 17 mV at the start of the decide phase. Over ten samples at ff_1v98_105 (``signoff sim`` of
  the channel on the newly extracted core) the calibrated offset is 0.036 to 0.358 mV, signed -0.127
  to +0.358 mV, and 0.071 mV in the nominal run. The worst, sample 3, still ends one step high. At
  bit 2's strobe OUT stood 26 mV above VREF and the latch read it low, so what remains is the latch's
  own offset against the op-amp's swing at the strobe.

Model
-----

- **Model missed the transistors by up to 2.35 mV** (model bench, ten samples at ss_1v62_m40,
  extracted core). Rf was first read from a deck of the feedback block alone, which draws its own
  resistor mismatch, so the model's Rf was not the one in the TIA run. Rf is now read in place, as the
  drop across the feedback block over the photocurrent in the same netlist, and the nominal errors are
  0.0011, 0.0002 and 0.0030 mV (tt, ss, ff).

- **The model's spread is wider than the channel's** (``make model CORNER=ff_1v98_105 IIN=7.5e-6
  SEEDS=1000`` and the same at tt_1v80_27, this design). Over 1000 seeds the model puts 30 parts at
  ff_1v98_105 and 20 at tt_1v80_27 beyond 0.15 mV (sigma 0.077 and 0.074 mV, worst 0.362 and 0.229
  mV), where the channel's 100 seeds a corner put none (sigma 0.067 and 0.065 mV; Calibrated offset
  over mismatch seeds). In the ten mismatch samples of the tt run error_mv reads 0.01 to 0.83 mV, but
  there each block deck of the model draws another part than the channel deck (mismatch is drawn in
  element order), so it compares different parts (code 56 against 65 in sample 1 at tt) and is not
  an agreement figure; model_agreement is judged at the nominal run. Which of the model's inputs
  widens its spread, its independent draws of correlated parameters or one input's sigma from ten
  samples, was not worked out in this revision.

Calibration decisions
---------------------

These runs are of the whole channel (benches/channel.sp) on the extracted core, unless a run says
it used the decide-phase block deck or an edited copy of the extracted netlist. Edited copies were
experiments only and are not part of the design.

- **Two delay chains cost CPU.** The first make-before-break decide phase used two chains of 14 kit
  delay gates and an 18-gate clk_late chain. Its channel run at ff_1v98_105 took 221 s of CPU against
  178 s before. One 18-gate chain clocked by CLK and CAL, with S_ug and S_ref decoded from its taps,
  gives the same code (66), offset (+0.0626 mV) and timing within 0.05 ns in 179 s. The controller's
  ug and dec outputs went away with it.
- **KLU stops the channel.** Under ``.option klu`` the transient does not start (timestep too small at
  the operating point), so only the trim bench uses it.
- **Device bypass moves the answer.** ``.option bypass=1`` cut the matrix load time by 30 % at
  ff_1v98_105 but moved the calibrated offset by 11 uV and OUT at 7.5 uA by 12 uV, so it is not used.
  A 50 ns step limit in place of 10 ns cut the iterations from 28867 to 26100 with the same code and
  offset and OUT within 0.1 uV, and the bench keeps it.
- **Every decision biased by the latch's kickback** (sign-off seeds, ten samples a corner, commit
  d1fe44e). The signed offsets averaged +0.072 mV at ff_1v98_105, +0.173 mV at ss_1v62_m40 and
  +0.222 mV at tt_1v80_27, and 3, 8 and 11 of the 11 runs a corner made a decision against the static
  residual (decision_errors_static). OUT at the strobe read 0.1 to 0.3 mV low at the input. A block
  deck of the decide phase (three strobes at a fixed code, tt_1v80_27, extracted core) isolated it.
  The first strobe, with no earlier strobe, gave OUT - VREF = +95.8 mV and the next two -61.4 and
  -58.8 mV. With the Cc switch held closed the same pattern stayed (3.4 mV, then -0.5 mV at a gain
  of 34), and with the latch's clock held low all three strobes agreed (3.34, 3.33, 3.33 mV). The
  input pair (8/2 um) takes about 67 fC from OUT when the strobe rises and gives it back when it
  falls, and the unity-gain phase leaves part of it in the op-amp's state. A MOS capacitor on each
  latch input, its channel driven with the strobe, cancels it. Its size came from the block deck:
  0, 5.4 and 8 um of width gave -157, -23 and +42 mV of shift at OUT against the first strobe, so
  6.3 um nulls it, and 6.3/2 then gave +0.2, +2.5 and +9.8 mV at tt, ff and ss. The latch bench's net
  kick charge fell to 10.7, 9.8 and 11.6 fC (tt, ss, ff).
- **The capacitor loaded the strobe.** With its channel on the strobe net, 0.2 pF more on the kit
  AND gate put S_ug only 1.55 ns behind the latch at ss_1v62_m40, against the 2 ns of R9. Two
  inverters of the latch's own now drive it.
- **Half step dumped to vss** (nominal runs with an edited extracted netlist). The half-step steering
  node swung between vss and d2, 1.2 V, and d2 gave it charge at the start of every decide phase. With
  its dump on VREF the decide threshold at ff_1v98_105 moved from 0.145 mV to 0.087 mV high, and at
  tt_1v80_27 it reads 0.031 mV high. The DAC takes VREF for it now.
- **A larger sink diode did not help** (ff_1v98_105, nominal, the sink's diode and its copy mirror
  doubled in an edited extracted netlist). The sink gate's spread over the phase ends fell from 1.86
  to 0.13 mV and the same-code memory from 0.070 to 0.017 mV, but decision 6 (code 66, static residual
  -0.056 mV) still read OUT 57 mV above VREF. With nsink held by 1 uF the same decision read +56 mV.
  The doubling would cost 2.6 uA of supply and was not kept.
- **Remaining threshold at ff, first reading.** With an ideal switch in place of the Cc switch the
  decide threshold at ff_1v98_105 was 0.067 mV high against 0.087 mV. The rest was put down to large
  upward swings before the last decisions. That was wrong: in sample 3 of that revision the swings
  that came before the failing decision went toward ground (OUT - VREF -941, -889, -633 and -291 mV
  at decisions 2 to 5), and the two causes below were found by probing every candidate node at each
  phase end.

The runs below are of sample 3 and sample 6 at ff_1v98_105 on the extracted core of commit b2106a0,
with edited copies of the extracted netlist as experiments, then of the drawn design. The channel
bench now prints the unity-gain offset, nsink, d2 and thalf at 200, 100 and 5 ns before the end of
every unity-gain phase.

- **The sink gates held the decide phase's swing.** In sample 3 the unity-gain offset at code 62 read
  +2.00, -0.59 and -1.83 mV at -200, -100 and -5 ns, and at code 63 0.289, 0.191 and 0.140 mV, so the
  phase ended while the offset still moved (same-code spread 0.217 mV). nsink stood 7.5 mV above its
  settled value 200 ns before the end of the phase after decision 2. OUT's swing couples into the 14
  sink gates, the sink's diode (2.5 uA, about 59 uA/V at ff) restores them with a time constant near
  170 ns, d2 follows, and the first stage must feed Cc dV(d2)/dt, which reads as an input offset of
  about 0.6 mV for each mV of nsink's excess. Three ways were tried, on the schematic core with sample
  3 (same-code spread against 0.211 mV):

  1. Half-size sink units (half the gate area, the diode a quarter unit): 0.0585 mV. The sink
     source devices would lose about 10 mV of their 20 mV margin at ss_1v62_105.
  2. A hold switch between the sink gates and their diode, open while dec is high: 0.0075 mV. The
     line floats through the decide phase, and the charge that OUT's swing took from it comes back
     when OUT returns, so the diode has almost nothing left to restore.
  3. The same hold with the gates fed from the IBIAS diode (one tail unit at 5 uA) and the sink's own
     branch removed, on the extracted netlist: same-code spread 0.0019, 0.0005 and 0.0003 mV (ff
     samples 3 and 6, tt nominal) and nsink's spread 0.04 mV, against 2.40 mV before. This saves the
     branch's 5 uA (107.3 uA at tt against 111.9 uA with the branch and the park below) and is kept.

- **The half-step node kicked d2.** thalf sat at VREF outside the decide phase and swung to d2's
  level when the phase started: 88 mV at tt_1v80_27, 238 mV at ff_1v98_105 and 399 mV at
  ss_1v62_m40 (d2 0.912, 1.238 and 0.601 V at the end of the first unity-gain phase). It now parks on
  a pfet_01v8_lvt diode of 1/4 um fed 1.25 uA, at 0.902, 1.236 and 0.583 V there (operating points
  of the diode alone). A 1/8 um diode at 0.31 uA sat 150 to 170 mV above d2 and was not kept.
- **Cc switch charge.** With the two fixes above, sample 6 at ff_1v98_105 (decision 6, static
  residual -23 uV) still read OUT +0.74 mV at the strobe. Fitting OUT - VREF against the static
  residual over the last decisions gave a threshold of -25 to -30 uV at ff and -9 uV at tt. The
  nfet of the Cc switch (3.2/0.15 um) leaves its channel and overlap charge on d2 when decb falls. A
  dummy of half its width with source and drain on d2, driven by dec, takes it back. The fitted
  thresholds became -2.4 uV at ff_1v98_105, +10.8 uV at tt_1v80_27 and +0.2 and -4.2 uV in two runs
  at ss_1v62_m40. Each fit rests on two decisions.
- **The latch's matching RC is needed.** Without its 36 kOhm and 36 x 36 um MIM, latch_timing gave a
  worst latch offset of 44 mV over ten samples at each locked corner (20 of 30 beyond 10 mV), against
  7.25 mV with it, because the pair's kickback stays on OUT's side and leaves VREF's. It stays.
- **What is left is the latch against the op-amp's gain at the strobe.** The gain from the static
  residual to OUT - VREF at the strobe is about 340 mV/mV at ff_1v98_105, 430 at tt_1v80_27 and 580 at
  ss_1v62_m40, because the decide phase ends long before the open loop settles. The latch's offset
  limit of 10 mV is then 29, 23 and 17 uV at the input, and a decision with a smaller residual is
  settled by the latch's own offset in that sample, not by the op-amp. The channel bench prints this
  band and the decisions inside it (near_ties), and the decisions_near_tie row prints the count.
- **The seed record puts every wrong decision inside the band** (100 seeds at each corner, extracted
  core, this design). At ff_1v98_105 7 seeds make one wrong decision each, at static residuals of
  -25.4 to +6.9 uV against that seed's band of 27.6 to 29.5 uV: five read right by the op-amp and
  wrong by the latch, two (seeds 12 and 35, -11.7 and -3.3 uV) misread by the op-amp. At tt_1v80_27 5
  seeds do, all op-amp misreads, at -7.7 to +5.0 uV against bands of 21.8 to 23.3 uV. 22 and 16 seeds
  have a decision inside the band whichever way it went, and the smallest residual of any decision
  at ff is 2.3 uV (seed 51). The residuals of the last decisions spread evenly over a step (0.235 mV),
  so a band of about 25 uV catches a decision in roughly one part in five, and the op-amp's own
  threshold, about +5 uV at tt with a spread of a few microvolts from mismatch, decides some of them
  wrong before the latch does. At tt's rate of 5 seeds in 100, ten samples show no wrong decision
  about six times in ten, so the zero of the sign-off run at tt and ss is not a margin; the ff row
  holds one. No seed at either corner ends beyond 0.15 mV (worst -0.1433 and -0.1250 mV), because a
  wrong decision inside the band leaves at most half a step plus the band's width (0.117 + 0.029 mV
  at ff).
- **The op-amp's own threshold still moves with the corner.** With the hold, the park and the dummy the
  fitted threshold is -2.4 uV at ff_1v98_105 and +10.8 uV at tt_1v80_27, and the crossing run reads
  about +14 uV at sf_1v62_105, where decision 6 (static residual +4.2 uV) read OUT -3.5 mV. One dummy
  cannot null a charge that changes sign across the corners: the Cc switch's pfet carries 1.33 fC of
  channel charge at ff_1v98_105, 0.54 fC at tt_1v80_27 and none at ss_1v62_m40 (opamp_op), and the
  nfet dummy only tracks the nfet. Taking the pfet out of the Cc switch, so that the nfet and its
  dummy alone switch Cc, is the next step and was not tried, because it moves Rz at every corner and
  the compensation was closed on the present switch.

The runs below are of the nominal sample at sf_1v62_105, the crossing whose decision 6 (static
residual +4.2 uV) goes wrong, with copies of the extracted deck of this design edited as experiments.
A threshold here is the static residual less (OUT - VREF) over the strobe gain, at the decision with
the smallest residual; two decisions of one run differ by up to 8 uV where the residual is near
0.1 mV, so a figure is good to a few microvolts. The first three runs were started without signoff's
start-up file (``ngbehavior=hsa``), and their base read OUT -2.61 mV at decision 6 (threshold +11.5
uV) against -3.54 mV (+14.1 uV) with it; they are compared with that base only.

- **Without the Cc switch's pfet** decision 6 read OUT -2.10 mV, a threshold of +10.1 uV against
  +11.5 uV. The pfet is a small part of it, and it stays.
- **With the sink hold always closed** decision 6 read OUT -5.82 mV at a strobe gain of 488, a
  threshold of +14.0 uV, and the same-code spread came back (0.064 mV). The hold's own charge is not
  the threshold.
- **The threshold is held at INN.** With the waveforms of decision 6 written out, V(INN) - V(VREF)
  integrates to +10.0 pV s in the first 5 ns after dec rises (S_ref closes, then S_ug opens 1.5 ns
  later; INN spikes -14.6 to +31.3 mV) and to under 0.05 pV s in the 490 ns after. Over the 495 ns
  to the strobe that is a mean of +20 uV at the input. The charge that S_ug's INN-side gates
  (nfet 8/0.15, pfet 16/0.35 um) leave on INN drains to VREF through S_ref, so the first stage sees
  Q R_ref, and the pfet's hole charge is the larger at every corner. d1, d2, nsink and thalf stay
  within 3 mV of their unity-gain values.
- **Dummies on INN for S_ug, not kept.** An nfet driven by ugb and a pfet driven by ug, each with
  both ends on INN, at half the width of S_ug's gates, took the integral over those 5 ns to 4.7
  pV s and the threshold at sf_1v62_105 to +2.8 uV, so decision 6 read right. Three quarters and
  full width gave -5.8 and -9.0 uV. At the locked corners the half-width pair moved the threshold
  from +5.5 and +11.1 to -2.3 and +3.2 uV at tt_1v80_27, from +14.4 and +6.4 to +10.3 and +2.3 uV at
  ss_1v62_m40, and from -1.2 to -7.5 uV at ff_1v98_105. That lowers the largest of these thresholds
  from 14.4 to 10.3 uV, but it shifts every corner by -4 to -11 uV and leaves the 15 to 18 uV between
  ff and ss, and it moves ff, where the pending row stands, the wrong way: there the op-amp itself
  would misread a residual between -7.5 and 0 uV. A charge that drains through S_ref from INN alone
  cannot be matched by a fixed dummy over the corners.
- **The same charge on INP, not kept.** INP fed from VREF through a copy of S_ref held closed, with a
  copy of the whole S_ug T switch and its hold between INP and VREF, so that each input takes the
  same charge through the same resistance (nominal sample, edited copies of the extracted decks of
  five corners). The thresholds moved from -1.2 to -12.4 uV at ff_1v98_105, from +5.5 and +11.1 to
  -7.4 and -1.8 uV at tt_1v80_27, from +14.4 and +6.4 to +10.0 and +1.9 uV at ss_1v62_m40, from
  +9.4 and -2.1 to +2.4 and -9.2 uV at fs_1v98_m40 and from +14.1 to -9.2 uV at sf_1v62_105. Taking
  S_ug's charge out at every corner shifts every threshold by -5 to -23 uV and leaves the 20 uV
  between ff and ss, so S_ug's charge is the part common to the corners, and the spread is held
  elsewhere. The Cc switch dummy was sized with S_ug's charge present, so the two offsets partly
  cancel, by sizing and not by matching. The waveforms of the base design's decision 6 at three
  corners split it: over the first 5 ns V(INN) - V(VREF) integrates to 3.80, 4.40 and 10.04 pV s at
  ff_1v98_105, ss_1v62_m40 and sf_1v62_105, a mean of +7.6, +8.8 and +20.3 uV over the phase, so the
  rest of the threshold, held at d2 and beyond, is about -8.8, -2.4 to +5.6 and -6.2 uV there. d2
  steps +0.74, +0.67 and +0.41 mV within 1 ns of dec rising. The next node to probe is d2 at the Cc switch's edge at ff
  and ss, where the switch's pfet carries 1.33 fC at ff_1v98_105 and none at ss_1v62_m40 and the
  nfet dummy tracks only the nfet. This was not carried further in this revision.

Trim bench time
---------------

The trim bench's 128 codes cost 65 to 125 s of CPU a run, because every point of its DC sweep fell
back to gmin stepping. The cause was not the code bits' jumps. signoff's start-up file sets
``ngbehavior=hsa``, under which ngspice solves each DC sweep point as a new operating point, so a
point never starts from the last one.

- **Bit levels that move continuously** over a fine sweep changed nothing: 16 of 16 points still
  stepped gmin, and ``set ngbehavior=a`` inside the control block did not take.
- **alter and op** start each operating point from scratch as well, and plain Newton failed within
  400 iterations.
- **The transient fallback** (``gminsteps=0 srcsteps=0``) returned OUT up to 0.4 mV off the true
  operating point and signalled no failure. It must not be used.
- **A staircase transient** settled within 0.1 nV of the DC points but took 17529 iterations, 75 s at
  tt_1v80_27.
- **Nodesets** seeded from one gmin-stepped operating point at code 64 work when they hold the
  op-amp, the trim reference and the DAC's bit, steering and cascode nodes (34 on the extracted
  core). Fewer nodes left points falling back (63 of 128 with 23 nodes at ss_1v62_m40) or a 0.78 uV
  error at code 0, and the code lines as nodesets pinned them to the wrong rail. The default reltol
  stopped Newton up to 7.7 uV short, so the sweep runs at 1e-5.

The bench is now a command (scripts/trim_bench.py) that runs the three gmin-stepped points, writes
the nodesets, and sweeps all 128 codes on transistors. It fails unless the sweep meets the three points
within 10 nV and counts the points that fell back (none in any run so far). The figures agree with
the old deck to every printed digit at the three locked corners, two mismatch samples and the
schematic, and a run takes 28 to 31 s. tia_dc has the same cause (61 of 61 points at tt_1v80_27,
123 s), and nodesets on the op-amp, reference and DAC alone did not cure it, because its sweep also
moves the switches, latch and feedback network.

Crossing corners
----------------

The first crossing run on the extracted core (``make crossings``, 20 corners, nominal sample) found
two misses that the locked corners do not show, and neither was worked on in this revision.

- **Unity-gain margin at fs and 1.98 V**: 41.58 deg at fs_1v98_m40 and 44.84 deg at fs_1v98_105
  against 45 deg. The schematic crossing run of the first cut gave 53.7 deg at fs_1v98_m40. The
  drawn core and the changes since then were not separated. The locked corners give 60.0 deg or more.
- **Decisions at the hot corners**: one decision against the static residual at tt_1v62_105,
  tt_1v98_105, sf_1v62_105 and fs_1v62_105, with calibrated offsets from -0.118 to +0.118 mV. They
  come from the same decide threshold as at ff_1v98_105.
- **The unity-gain margin at fs_1v98_m40 came from the Cc switch.** A hand analysis from operating
  points of the extracted core in the unity-gain phase gave the Cc switch 4.55 kOhm there against
  1.84 kOhm at ff_1v62_105, so Rz with its switch was 13.7 kOhm, the zero (4.2 MHz) sat below the
  crossover (16.4 MHz), and gm1 (Rz - 1/gm2) = 2.49 held the loop's gain flat into the output pole
  pair near 27 MHz (Q about 1.1). Cc is now 49 x 49 um (4.83 pF at tt) and Rz 6.5 um of res_high_po
  (7.4 kOhm at tt). Shorter Rz on the larger Cc failed the normal-mode loop at ff_1v62_105 (l = 4.9 um
  gave 58.9 deg, l = 4.0 um gave 55.7 deg), and a 53 x 53 um MIM cost bandwidth (1.48 MHz at
  ss_1v98_105) for no gain in margin. On copies of the extracted deck with the design before the
  decide-phase changes the unity-gain margin was 59.55 deg at fs_1v98_m40 and the loop margin 64.63
  deg at ff_1v62_105.
- **The phase chain drew 33.6 uA at ss_1v98_105.** In the kit's models sky130_fd_sc_hd__dlygate4sd3_1
  draws 1865 nA at ss_1v98_105, 508 nA at ss_1v62_105, 478 nA at ss_1v98_m40 and 18 nA at ss_1v62_m40
  whatever its input, because its second inverter (0.5 um long) conducts through both devices there,
  and at most 0.33 nA at the other processes (single-cell operating points). The channel drew 146.0,
  120.8 and 120.1 uA at those three crossings. The chain is now eighteen clkdlybuf4s50_1, which draws
  at most 0.33 nA at every corner and whose rising delay is within -3 to +6 % of the old cell at tt,
  ff, sf and fs, so the taps stay. It is up to 2.2 times slower at ss_1v62_m40, where the old cell was
  fast only because of the same path, and clk_late now follows CLK by 4.9 to 12.1 ns over the locked
  and crossing corners, so the controller's constraints allow 4.5 to 12.5 ns. The slower chain moved
  the end of every unity-gain phase past the falling edge of CLK at ss_1v62_m40, where the latch
  precharges and kicks OUT, and the channel bench's reading 5 ns before S_ref closed caught that kick
  (about -4 mV at the input, and a measured step of 0.10 mV). The bench now reads each phase before
  that edge.

Daily targets
-------------

- **make -j2 datasheet stopped in the controller's flow.** The sign-off run inside it calls
  flow/run.sh, whose stock-flow make inherited the outer make's jobserver and stopped with no rule
  for 2_1_floorplan.sdc. ``make -j2 flow`` showed the same. flow/run.sh now gives the stock flow a
  make of its own, and ``make -j2 flow`` passes with the same slacks.
- **The model's seed run timed out under load.** ``make model CORNER=tt_1v80_27 IIN=7.5e-6
  SEEDS=1000`` with eight jobs, started while a crossing run with six jobs and another model run with
  four shared the eight cores, left 4 of its 11 model runs unfinished at signoff's 20-minute time-out,
  and model.report failed for want of the nominal run, as it should. Run again alone with eight jobs
  it finished in 18 minutes of wall time; the seed run's jobs are best kept within the machine's free
  cores.
