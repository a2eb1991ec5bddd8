Design review
=============

The plan was reviewed before design work by readers who had no part in it. Their findings, and the
cases found by a later reading of the plan, are listed below with the fix that the design carries and
the run that covers each. The first three tables give the schematic runs of the revision that closed
each case, before the core was drawn. The review of the first cut and the review of the DAC change
give runs of this revision.

"Sign-off run" means ``signoff run signoff/ermtrimtia.toml``, where every bench that includes the core
runs on its extracted netlist. "Review run" means ``make review`` (``scripts/review_runs.sh``), whose
cases the sign-off configuration does not hold. switch_sweep, latch_timing and sar_cosim run only in
the review run, because no row of the sign-off configuration uses them. "Crossing run" means ``make
crossings`` (schematic, the ten crossing corners, table in doc/crossings.rst).

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 14 24 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - At ss_1v62_m40 a pfet_01v8 mirror load puts d1 at 0.25 to 0.45 V, below the 0.5 V that the input
       self-cascode needs.
     - blocks gain, loop margin and the channel at ss
     - Mirror load and second stage are pfet_01v8_lvt; the load is 20/4 um.
     - opamp_op prints V(d1), V(d2), V(tail) and the margin of every SC device in circuit.
       Sign-off run at ss_1v62_m40: V(d1) 0.732 V, V(d2) 0.776 V (0.819 V at 15 uA), V(tail) 0.259 V; the smallest source-device margin of the 32 SC units is 47 mV and the smallest drain-device margin 101 mV, so every SC device is saturated. opamp_gain there is 78.3 dB.
   * - R2
     - With Cf = 1 pF the feedback network lags 23 to 28 deg at the crossover, and the loop margin falls
       to 35 to 52 deg.
     - blocks loop_phase_margin
     - Cf is 1.52 pF, Rz (about 8 kOhm with its switch) places a zero ahead of the output pole.
     - tia_loop (0 to 15 uA, worst printed) and tia_ac (0 and 15 uA) at every corner, sign-off run:
       loop margin 75.6 deg (tt), 83.2 deg (ss), 56.1 deg (ff); bandwidth 2.91 MHz (tt), 2.14 MHz (ss), 4.08 MHz (ff). The ff margin has 1.1 deg to spare.
   * - R3
     - A plain nfet_01v8 and pfet_01v8 switch reaches tens of kOhm at 1.0 V at ss_1v62_m40; a switch in
       series with OUT puts a pole below the crossover.
     - blocks both phase-margin rows
     - No switch in series with OUT. S_in opens the network at the op-amp's input. Every switch is an
       lvt transmission gate.
     - switch_sweep from 0.3 to 1.1 V, review run: largest resistance 3.68 kOhm (S_in, S_pd, S_ref) and 3.63 kOhm (S_ug, both gates) at ss_1v62_m40, 1.03 kOhm at tt and 0.46 kOhm at ff; S_ug leaks 12 pA into INN at ff_1v98_105.. opamp_ug at every corner, sign-off run:
       69.7 deg (tt), 53.0 deg (ss), 66.3 deg (ff).
   * - R4
     - The latch was both precharged while CLK is high and strobed at the rising edge, so it would decide
       one trial late on the unity-gain value.
     - blocks offset_calibrated
     - Latch clock = CLK AND STROBE_EN (kit and2). It evaluates while CLK is high and precharges while
       low. STROBE_EN changes only while CLK is low. The SR latch holds CMP for the falling edge.
     - The channel bench compares CMP, as registered, with the sign of OUT - VREF at each of the seven
       strobes (decision_errors). Review run: no wrong decision at any corner, and in the 33 runs of the sign-off run one strobe (ss_1v62_m40, sample 7, bit 1) found OUT 3.5 mV below VREF, unsettled, where the latch's own offset decided. That run still calibrated to -0.11 mV. At the strobe of bit 6 OUT - VREF was -139 mV (ss), -7 mV (tt) and +269 mV (ff); at bit 0 +440, +488 and -42 mV.
   * - R5
     - A decision registered at the first falling edge came from the SR latch's stale state.
     - blocks offset_calibrated in about half the samples
     - Decisions are registered from the second falling edge; DONE rises at the eighth.
     - Channel at tt_1v80_27 with the SR latch started low and high, review run: code 64 and 0.122 mV with the latch started low and with it started high..
       The controller alone (sar_cosim) gives the target code for 0, 63, 64 and 127 with the latch
       forced low and high before the first strobe, at every corner.
   * - R6
     - A one-sided search leaves the residual in (-1 step, 0]; with a fixed unit current the budget is
       0.56 mV.
     - loses the margin of offset_calibrated
     - One extra unit flows into d2 while DEC is high, so the code rounds. The DAC unit is 1/20 um
       (20 um2).
     - Ten seeds at ff_1v98_105 in the sign-off run, final code and residual sign: codes 59, 67, 67, 61, 65, 53, 60, 63, 64 and 71 for samples 1 to 10, residuals -0.03, +0.14, -0.09, -0.05, +0.03, +0.01, -0.10, -0.05, -0.02 and -0.02 mV, so both signs occur and every residual is within half a step (0.13 mV).
   * - R7
     - A trim current fixed by IBIAS gives a step proportional to n UT, so a calibration at 27 C does not
       hold at 105 C.
     - fails the drift row and the headline over temperature
     - The unit current comes from a replica of the input pair on a slice of VREF, so the step is a fixed
       voltage.
     - Trim rows at every corner, sign-off run: step 0.248, 0.245 and 0.263 mV, range 15.4, 15.2 and 16.4 mV (tt, ss, ff).. The temperature case (calibrate at 27 C,
       run at 105 C and -40 C with the code forced) comes with the drift bench, which is not built yet.
   * - R8
     - The unity-gain row named the photodiode as a load, which is parked on VREF then.
     - bench and row disagree
     - opamp_ug loads OUT with its 1 pF, the feedback network to the parked IN, the latch and INN.
     - opamp_ug at every corner, sign-off run: 69.7 deg (tt), 53.0 deg (ss), 66.3 deg (ff).
   * - R9
     - At ss_1v62_m40 the latch resolves 0.45 to 0.60 ns after CLK, while S_ug turns at 0.76 ns.
     - can corrupt any decision at ss
     - S_ug closes at the eleventh cell of one chain of eighteen kit delay cells (clkdlybuf4s50_1) clocked
       by CLK and CAL, which also times S_ref, the Cc switch and clk_late (R30).
     - The channel bench prints the time from the latch resolving to the S_ug gate crossing, for bits 6
       and 0, at every corner. Sign-off run (CI run of commit 0627414, ten samples a corner): bit 6
       3.74 to 3.85 ns and bit 0 3.72 to 3.79 ns (tt), 6.50 to 6.76 and 6.47 to 6.76 ns (ss), 2.75 to
       2.86 and 2.66 to 2.79 ns (ff). Crossing run: at least 2.61 ns at every corner.
   * - R10
     - With S_pd returning through 40 Ohm of metal shared with the S_ref tap, 15 uA during calibration
       shifts the result by 0.6 mV.
     - blocks offset_calibrated with the laser on
     - S_pd has its own branch from the VREF pin (port vref_pd of calsw).
     - Channel at tt_1v80_27 with 15 uA during calibration, own branch and a patched copy with a shared
       40 Ohm segment (tests/cases/shared_vref_segment.patch), review run: with its own branch the code is 64, as with no photocurrent, and the offset 0.16 mV; with the shared segment the code is 66 and the offset 0.65 mV, over the limit.

Concerns without a failing case
-------------------------------

- CPU time: one channel run takes about 37 s on one thread at tt_1v80_27. In the sign-off run the
  33 channel runs share 8 cores, where each slows to about 2 minutes, and the whole CI run took
  11.4 minutes.
- The SC saturation margin is tightest at ff_1v98_105 for the tail units in circuit (opamp_op), and
  slow-hot (ss at 105 C) is tighter still in a hand run of the units, where it stays positive. That
  crossing is not a locked corner.
- The T switch's middle node is held at VREF. With it tied to VSS the leakage into INN at
  ff_1v98_105 was 5.9 nA against 12 pA now (switch_sweep).
- Calibration with the laser on is covered by R10's first case.
- A clock that stops during calibration leaves DONE low. This stays a requirement on the system.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 22 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - The trim reference's replica carries its own offset, which scales the unit current and so the
       step and range, and no row ran the trim over mismatch.
     - can break trim_range or trim_step in a sample
     - The replica has two input-pair units a side (half a pair side's area) and a 12 um2 mirror, on a
       40 mV slice. Estimated replica offset sigma about 1.5 mV, so 3 sigma is about 11 % of the slice.
     - Rows trim_range_mismatch and trim_step_mismatch of the project's configuration: ten samples at
       each corner. Sign-off run: range at least 13.4 mV (ss_1v62_m40, sample 6) and largest step 0.386 mV (ss_1v62_m40, sample 7) over 30 samples, both met. Before the fix (one unit a side, 27 mV slice, 1/10 um DAC units) the same rows gave 12.8 mV and 0.43 mV, the step row missed in 3 of 30 samples.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 22 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - B1
     - In the decide phase OUT swings rail to rail. The sink's gate-drain charge kicked the shared bias
       line of the tail and the trim reference, which had not recovered when the latch was strobed.
       One sample at ss_1v62_m40 calibrated to 0.60 mV.
     - failed offset_calibrated in one of thirty samples
     - The sink takes its gate through 100 kOhm of res_high_po.
     - offset_calibrated over 30 samples, sign-off run: worst 0.136 mV (ff_1v98_105, sample 2); untrimmed offsets up to 2.79 mV.

Review of the first cut
-----------------------

The first cut was reviewed on the schematic at the locked corners and at crossing corners. The
"before" figures are the review's own runs of that cut.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 22 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R11
     - opamp_ac gave 59.2 dB at ff_1v98_105 and 67.0 dB at tt_1v80_105. At ff and 15 uA the drive
       (40/1 at 35 uA) left d2 0.15 V above d1, so xload2 sat near its knee and gave 91 % of the
       conductance at d2, and Rf took most of the conductance at OUT.
     - fails opamp_gain at every hot corner
     - Drive 40/2.5 um in 8 fingers on 14 sink units (70 uA), Cc 3.2 pF, Rz 8.5 um, from a hand
       analysis of A1 and A2 (doc/failures.rst, op-amp section).
     - opamp_ac on the extracted core, core sign-off run (``signoff run signoff/core.toml``):
       77.0 dB (tt), 78.6 dB (ss), 72.6 dB (ff). Crossing run: worst 70.6 dB at fs_1v62_105 (schematic).
   * - R12
     - tia_loop gave 56.1 deg at ff_1v98_105 and 15 uA, 54.75 deg with estimated parasitics.
     - fails loop_phase_margin once drawn
     - Cf 1.82 pF and the compensation above; on the drawn core, a cascode per DAC bit source keeps the
       bit nets' wiring off d1 and d2 (see the review of the DAC change below).
     - tia_loop, tia_ac and opamp_ug on the extracted core, ``signoff sim signoff/ermtrimtia.toml
       tia_loop opamp_ug tia_ac --corner tt_1v80_27,ss_1v62_m40,ff_1v98_105``: loop margin 77.6 deg
       (tt), 93.1 deg (ss), 62.0 deg (ff, 65.2 deg on the schematic); unity-gain margin 65.8, 58.3 and
       67.5 deg; bandwidth 2.32, 1.82 and 3.06 MHz. Crossing run: loop margin worst 66.5 deg at ff_1v62_105, unity-gain margin worst 53.7 deg at fs_1v98_m40, bandwidth worst 1.68 MHz at ss_1v62_105 (schematic).
   * - R13
     - The trim reference's mirror xma (4/3 um) had 4.3 mV of margin at ff_1v98_105, so the step grew
       with temperature (range +7.9 % from -40 to 105 C at ff). No bench printed it.
     - erodes trim_step_mismatch and the drift row
     - Mirror at 16/4 um. The new trim_op bench prints the margin of every device of the reference
       and the DAC that must be saturated (rows trimref_saturation_margin and
       trimdac_saturation_margin), and opamp_op does the same for the op-amp.
     - trim_op, schematic, three locked corners: xma margin 212 mV (ff), 717 mV (ss), 478 mV (tt);
       trimref_margin_mv 31.8 mV at ff (the replica's source devices), trimdac_margin_mv 55.4 mV at
       ff. Crossing run: trimref_margin_mv worst 20.8 mV at ss_1v62_105, trimdac_margin_mv worst 33.9 mV at fs_1v98_m40 (schematic).
   * - R14
     - trim_step_mismatch gave 0.386 mV against 0.4 mV over ten samples a corner, about 2.5 sigma.
       The largest step sits at the 63 to 64 carry.
     - a larger sample would fail trim_step
     - Every DAC unit and every unit of the reference diode is two 1/20 um devices in series, which
       halves the unit's current sigma at the same current (doc/failures.rst, stacked unit).
     - ``make trim-seeds`` (schematic, 100 fixed seeds, record in doc/trim_mismatch.rst):
       largest step 0.359 mV at 3 sigma at ss_1v62_m40 (mean 0.275 mV, sigma 0.028 mV) and 0.325 mV at ff_1v98_105 (mean 0.265 mV, sigma 0.020 mV), seeds 10001 to 10100 at each. Sign-off run, ten samples a corner: 0.284 mV (tt), 0.297 mV (ss), 0.279 mV (ff), CI run of commit 048a51d.
   * - 5
     - tia_dc.inl_mv is honestly near 0.001 mV, and signoff read it as "not measured" at some corners.
     - a met row could read as missing
     - The bench lists inl_mv in as_printed.
     - CI run of commit 048a51d: 0.00098, 0.00051 and 0.0025 mV (tt, ss, ff), all judged.
   * - 6
     - benches/sc_device.sp carried its own .lib line and .param vdd, and the closing note of the
       first cut said that switch_sweep, latch_timing and sar_cosim ran at every corner.
     - benches not written alike; a wrong record
     - sc_device takes its models and supply from the run like the other benches. The three benches run
       in the review run only, as said at the top of this page.
     - CI run of commit 048a51d: input SC margin 44.2, 44.4 and 45.2 mV, tail SC margin 49.2, 58.8 and 37.6 mV.

Review of the DAC change
------------------------

The stacked unit and the cascoded bit sources changed the plan, so the change was reviewed by a
reader who had no part in it and got the requirements, the plan and the change. The reader ran 25
schematic runs in a copy of the project, with 0.25 or 0.4 pF added on every bit net in place of the
wiring, and found one fault.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 22 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - D1
     - The core grows from 392 to 691 MOS. One channel run at tt_1v80_27 took 148 s of CPU against
       79 s, and one trim run about 204 s against 65 s (reviewer's runs on a loaded host).
     - erodes the 30-minute aim of CI, no row fails
     - The trim bench runs on KLU with straight gmin stepping (same figures to eight digits, about
       110 to 125 s a run). Every point of its sweep still ended in gmin stepping. Since then the
       bench is a command that seeds nodesets from one operating point, and no point falls back
       (Design failures, Trim bench time).
     - CI run from a clean clone of commit 048a51d took 66.6 minutes on a host shared with other runs, over the 30-minute aim.

What the reader checked and found holding: cascode margin 67.6 mV and unit margin 61 mV at
fs_1v62_105 over codes 0, 64 and 127 at 0 and 15 uA; loop margin 65.1 deg at ff_1v98_105 with
0.4 pF on every bit net, against 43.4 deg for the unbuffered DAC with the same load; unity-gain margin
54.8 deg at fs_1v98_m40; calibration without a decision error at tt, ss, ff and fs with a 9 to 11 mV
input offset; supply 106.0 uA at tt. Mismatch of the cascodes was assessed by hand only (margin about
2.3 sigma at fs_1v62_105), and the extracted core was not part of that review.

Review of the drawn core
------------------------

A reader reran the CI's channel deck of commit 473515e at ff_1v98_105 on the extracted core with
probes, one change at a time, and read the model. The CI run itself had met every locked row, but
the calibration made wrong decisions that no row saw. The "Channel seeds" run below is
``signoff sim signoff/ermtrimtia.toml channel --corner C --samples 50`` on the extracted core of
commit 0562be0, whose seeds 1 to 10 are the sign-off run's ten samples, and "ss samples" the same
with ten samples at ss_1v62_m40.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 22 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R15
     - At ff_1v98_105 the signed calibrated offsets of ten samples averaged +0.107 mV and six lay
       beyond half a step. The code lines and the phase switches moved d1 at the start of each
       decide phase, and the open loop held it to the strobe (a threshold shift of +0.09 to +0.15 mV).
     - sets the headline at ff
     - S_ref closes before S_ug opens and the next trial code is applied in the unity-gain phase, all
       timed by one chain of 18 kit delay gates clocked by CLK and CAL. The Cc switch's devices carry
       equal channel charge at tt. The latch's kickback, found while checking this fix, is nulled by
       MOS capacitors driven against the strobe, and the half step is dumped to VREF (Design
       failures, Calibration decisions).
     - Channel seeds, first ten at each corner: no wrong decision at tt_1v80_27 (signed mean -0.012
       mV, worst 0.091 mV) and ss_1v62_m40 (mean +0.004 mV, worst 0.105 mV). At ff_1v98_105 two of ten
       are wrong (mean -0.045 mV, worst 0.156 mV); the decide threshold still reads 0.07 to 0.09 mV
       high there, and the ff rows stay open. R9's margin, S_ug after the latch, is 2.55 ns or more at
       ss and ff and 3.7 ns at tt in every run.
   * - R16
     - Four of ten samples at ff were misread by the 0.42/0.15 um latch pair (about 0.07 mV sigma
       at the input), and a wider pair gave a kickback offset of several mV, because OUT's source is
       36 kOhm and 1 pF and VREF's 200 Ohm.
     - wrong decisions at ff
     - Pair 8/2 um lvt, and an RC on the VREF side (res_high_po 1/110 um, MIM 36 x 36 um) that
       matches OUT's decide-phase source. latch_timing runs over ten samples and prints the latch's
       offset, the peak kick and the net kick charge at each input (row latch_offset, at most 10 mV),
       with a planted fault that puts the matching capacitor on the pin side.
     - ``signoff sim signoff/ermtrimtia.toml latch_timing`` with ten samples at the three corners,
       schematic latch: worst offset 6.75, 7.25 and 6.75 mV (tt, ss, ff), net kick charge 10.4 to
       11.9 fC against 66.9 fC before the MOS capacitors, resolving delay at most 0.74 ns.
   * - R17
     - After a decide-phase swing the next unity-gain phase at the same code read up to 0.25 mV
       differently. The sink gate moved 6 to 14 mV each decide phase behind a 100 kOhm resistor and a
       bias line shared with the tail.
     - the op-amp remembered its last decision
     - The sink has its own diode fed by a copy of IBIAS. The channel bench prints V(nsink) and the
       unity-gain offset at the end of each unity-gain phase, their spread (nsink_spread_mv) and the
       largest difference at a repeated code (ug_same_code_mv).
     - Channel at ff_1v98_105, nominal, extracted: nsink spread 1.86 mV against 6 to 14 mV. The same-code
       memory is 0.07 to 0.09 mV in most seeds and up to 0.59 mV where the code repeats after a large
       swing. A doubled sink diode (an experiment, not kept) took the spread to 0.13 mV without
       changing the wrong ff decision.
   * - R18
     - The model's agreement took I x Rf and the residual from the same element list as its
       transistor answer, so it tested almost nothing.
     - the model's agreement did not test the model
     - Rf from the feedback block alone, offsets and weights from the core in unity gain, gain and
       noise from their own decks, the decide phase's threshold shift and the latch's offset from
       short block runs. model.error_mv compares the model's OUT at 7.5 uA after its own search with
       the channel bench's OUT after the controller's calibration (Error and noise model).
     - Model bench at the three corners, nominal, before the latch change: error_mv 0.0008, 0.0012
       and 0.0026 mV (tt, ss, ff), the model's search finding the controller's code at each. With the
       controller's CMP inverted the channel ended at code 0 and error_mv was 15.32 mV.
   * - R19
     - A decision that the op-amp got wrong was not counted, because decision_errors compared CMP
       with OUT at the strobe.
     - the bench could not see R15
     - Each of the seven decisions is compared with the static residual at its trial (final offset
       plus the code difference times the measured step, less the half step) and counted as
       decision_errors_static; the smallest residual is printed as static_margin_mv. Project rows
       decision_errors_static and offset_floor (at most 0.15 mV) at tt and ss, their ff rows, and the
       signed mean at ff, with ten samples.
     - Channel seeds and ss samples as under R15. The smallest static residual was 0.009 mV at ss
       (sample 4) and 0.002 mV at ff (seed 1), so those two decisions were right by luck, and a larger
       sample shows more misses (the offset seed record).

The controller no longer drives the unity-gain and decide switches. The plan gave sar_cal the outputs
ug and dec. The top now decodes S_ug and S_ref from the taps of its delay chain, gated by CAL and
STROBE_EN, so that their order against each other and against the strobe is set by kit gates and not
by the controller's clock-to-output delay. The controller's testbench, reset test, co-simulation and
flow follow the smaller port list (``make logic``: 2326 calibrations, no failure; ``make flow``: setup
slack 0.276 ns slow, hold slack 0.203 ns fast).

Review of the calibration decisions
-----------------------------------

A reader reran the channel at ff_1v98_105 on the extracted core of commit b2106a0 with probes, and
read the crossing table. The fixes below were found by probing every candidate node at each phase end
of samples 3 and 6 at ff_1v98_105 (Design failures, Calibration decisions). "Sign-off run" is the CI
run named in the README, "crossing run" ``make crossings`` on the same design (extracted core, 20
corners, nominal sample, doc/crossings.rst), and "seed record" ``make offset-seeds`` (Calibrated
offset over mismatch seeds).

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 22 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R25
     - At ff_1v98_105 sample 3 the swings before the failing decision went toward ground (-941 to
       -291 mV), and the unity-gain offset at code 63 still moved at the phase end (0.289, 0.191 and
       0.140 mV at -200, -100 and -5 ns). nsink recovered through its diode with about 170 ns, and
       the first stage read Cc dV(d2)/dt as offset. Separately, thalf swung 240 mV from VREF to d2's
       level at every decide start and kicked d2.
     - the calibration floor at ff and the decisions at hot crossings
     - The sink gates take IBIAS's diode through a hold switch that is open while dec is high, so
       the charge that OUT's swing takes from them comes back when OUT returns; the sink's own bias
       branch is gone. The half step parks on a pfet_01v8_lvt diode (1/4 um, 1.25 uA) within 20 mV
       of d2. A dummy of half the Cc switch nfet's width, on d2 and driven by dec, takes back that
       switch's charge. The channel bench prints the offset, nsink, d2 and thalf 200, 100 and 5 ns
       before every phase end, the op-amp's gain at the strobe, the latch's band and the decisions
       inside it.
     - Sign-off run (CI run of commit 0627414, ten samples a corner): worst calibrated offset 0.109,
       0.110 and 0.125 mV (tt, ss, ff), signed means -0.0015, +0.0085 and +0.0070 mV, the same-code
       spread at most 0.014, 0.027 and 0.009 mV against 0.217 mV in sample 3 before, and nsink's
       spread at most 0.058 mV against 2.40 mV. One decision at ff (sample 6, static residual -6.1 uV)
       goes against the static residual, read right by the op-amp and wrong by the latch, inside the
       29 uV band, and the row stays pending. Seed record (100 seeds a corner): 7 seeds at ff and 5 at
       tt with one wrong decision each, all inside the band, none beyond 0.15 mV (worst -0.1433 and
       -0.1250 mV), signed means +0.0024 and +0.0058 mV. Crossing run: every decision right at 19 of
       20 corners; at sf_1v62_105 a residual of +4.2 uV reads wrong at a threshold of +14.1 uV, which
       a probe puts mostly at INN (S_ug's charge through S_ref); two attempts there were not kept
       (Design failures, Calibration decisions).
   * - R26
     - The unity-gain margin was 41.6 deg at fs_1v98_m40 and 44.8 deg at fs_1v98_105. The Cc switch
       reaches 4.55 kOhm at fs_1v98_m40, so Rz and its switch put the zero (4.2 MHz) below the
       crossover (16.4 MHz).
     - the calibration loop rang at cold, high-supply fs
     - Cc 49 x 49 um (4.83 pF at tt), Rz 6.5 um of res_high_po (7.4 kOhm at tt). The case is a row
       of its own configuration (signoff/ug_crossing.toml, fs_1v98_m40 alone).
     - Sign-off run: SIGNOFF PASS of signoff/ug_crossing.toml, 54.2 deg at fs_1v98_m40; the
       locked corners give 85.9, 87.1 and 81.3 deg (tt, ss, ff). Crossing run: unity-gain margin at
       least 53.9 deg (fs_1v98_105), loop margin at least 64.8 deg (ff_1v62_105), bandwidth at least
       1.59 MHz (ss_1v98_105), every row met at all 20 corners except the one decision under R25, and
       each figure within 10 % of its limit has its reason in doc/crossings.rst.
   * - R27
     - The count of wrong decisions missed op-amp misreads that the latch's own offset corrected.
     - the decisions' margin was overstated
     - Row decision_errors_opamp at 0, three corners, ten samples.
     - Sign-off run: 0 at tt, ss and ff in every sample. Seed record: 2 of 100 seeds at ff
       (residuals -11.7 and -3.3 uV) and 5 of 100 at tt (-7.7 to +5.0 uV) are op-amp misreads, so the
       row's zero over ten samples is not a margin; each lies inside its seed's latch band.
   * - R29
     - The latch's VREF-side RC costs 1296 um2 of MIM, and the sink's bias branch 5 uA.
     - area and supply current
     - The RC stays: latch_timing without it gave a worst latch offset of 44 mV over ten samples at
       each corner (20 of 30 beyond 10 mV), against 7.25 mV with it. The sink's branch is removed
       (R25).
     - latch_timing without the RC, ten samples at each locked corner: worst latch offset 44 mV
       (20 of 30 beyond 10 mV). Sign-off run with it: 6.75, 7.25 and 6.75 mV. Supply current at tt
       107.3 uA (sign-off run) against 111.6 uA before.
   * - R30
     - The 18 dlygate4sd3_1 of the phase chain drew 1.865 uA each at ss_1v98_105 (33.6 uA of the 146
       uA there), 508 nA at ss_1v62_105 and 478 nA at ss_1v98_m40 in the kit's models.
     - a legal slow, hot, high-supply part drew 22 % over 120 uA
     - The chain is eighteen clkdlybuf4s50_1, at most 0.33 nA a cell at every corner and within -3 to
       +6 % of the old rising delay at tt, ff, sf and fs, so the taps stay. The controller's
       constraints follow clk_late's new range (4.9 to 12.1 ns after CLK).
     - Crossing run: supply current 107.1 to 108.2 uA at all 20 corners (largest at
       ff_1v98_105), against 146.0 uA at ss_1v98_105 before. Sign-off run:
       clk_late 7.0 to 7.2 ns (tt), 11.9 to 12.3 ns (ss) and 5.3 to 5.4 ns (ff) after CLK, inside the
       controller's 4.5 to 12.5 ns; flow slacks 0.243 / 0.668 ns (slow setup / hold) and 1.17 / 0.203
       ns (fast). Operating points of the single kit cell: at most 0.33 nA at every corner.
