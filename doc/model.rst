Error and noise model
=====================

The model in ``model/`` predicts OUT after calibration and the input-referred noise of the channel
from short block runs made at the same corner and sample. It runs its own successive-approximation
search on offsets taken from the core in unity gain, with the decide phase's threshold shift and the
latch's threshold taken from their own runs, so it carries the decision errors that the channel
makes. The model bench then runs the channel bench's own deck, calibrated by the controller, and
compares the two OUT values at 7.5 uA. It is written in Python with numpy and scipy.

Equations
---------

The offset at every code is built from bit weights on both sides of the major carry. Codes from 64
up use the offset at 64 and the weights of bits 0 to 5 measured from 64. Codes below use the offset
at 63 and the weights measured down from 63. The measured 63 to 64 step joins the halves, so the
DAC's error at the carry is carried as simulated.

The search is that of the controller. The code starts at 64, each bit is tried from bit 6 down, and
a trial is kept when the latch reads OUT below VREF at the strobe. Near the threshold OUT at the
strobe is linear in the trial's offset Vos,

    OUT - VREF = G (Vos - Vx)

where G is the gain at the strobe and Vx the offset at which OUT crosses VREF there. The latch turns
high at a level L of OUT - VREF, so a trial is kept while

    Vos <= Vx + L / G = -Vhalf + shift

With the half-step unit alone Vx is -Vhalf (Vhalf is negative, about half a step) and the shift is
zero, so the code rounds. The shift holds everything else that the decide phase does to the
decision: the steering charge of the code lines, the switching of S_ref and S_ug, the op-amp's
memory of the last decide phase and the latch's own threshold.

In normal mode

    OUT = VREF + Vres - Iph Rf A / (1 + A)

where Vres is the offset at the final code, Rf the chord resistance of the feedback block at Iph,
and A the op-amp's DC gain loaded by the feedback network at that code and photocurrent. The
input-referred noise is the ``.noise`` density integrated from 1 kHz to 1 MHz
(``model.measure.rms_noise``, exact for white and 1/f segments), with the thermal noise of Rf over
the same band printed beside it.

Runs
----

The model bench (``python3 -m model.bench model``) writes every deck into its run folder and
includes the corner's header and netlist, so the core is the extracted layout and the feedback
network, switches and latch are the schematic. Every run below is made at the corner and sample
that signoff gives the bench. The agreement row ``model_agreement`` is judged on the nominal
sample, so for that row every quantity comes from the nominal sample of the corner.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Deck or bench
     - Circuit
     - Corner
     - Sample
   * - Offset at codes 64 and 63, bit weights on both sides of the carry, half-step unit
     - ``unity`` deck (``model/decks.py``)
     - core alone in unity gain, extracted, as in the trim bench; for the half-step unit dec is high
       and the op-amp's decb stays high, so the sink hold stays closed in the operating point (in the
       channel the hold keeps the sink gates where the unity-gain phase left them)
     - the run's
     - the run's
   * - Rf at 7.5 uA (and at IIN where it differs)
     - ``feedback`` deck
     - feedback block alone, IN held at 1.0 V, schematic
     - the run's
     - the run's
   * - VREF in normal mode, input-referred noise density
     - ``noise`` deck
     - core (extracted), feedback network and switches (schematic), normal mode at code 64
     - the run's
     - the run's
   * - Loaded gain A
     - ``gain`` deck
     - core (extracted) and feedback network, loop open for AC only, at the model's code and 7.5 uA
     - the run's
     - the run's
   * - G, Vx and the part's own offset at the first trial
     - ``decide`` deck
     - the channel's top (``ip/ermtrimtia.spice``) with CAL, STROBE_EN and the trial codes played back
       as the controller drives them, an operating point at code 64, then three trials
     - the run's
     - the run's
   * - Latch threshold L
     - latch bench's deck (``benches/latch_timing.sp``)
     - latch alone with OUT's and VREF's decide-phase sources, schematic
     - the run's
     - the run's
   * - Channel OUT at its 7.5 uA plateau, final code, calibrated offset
     - channel bench's deck (``benches/channel.sp``)
     - whole channel with the controller in d_cosim, extracted core
     - the run's
     - the run's

A mismatch sample of the decide deck is another part than that of the unity deck, because a seed
draws mismatch in element order, and the two parts can round to codes several steps apart. The
decide deck therefore works in its own part's offsets, which are the part's normal-mode offset at
one code, read from the deck's operating point, plus the unity-gain table's steps from there. A first run of
the deck, an operating point at code 64, gives the part's own rounding code. The transient then
starts in normal mode at the first trial, raises CAL on the first clock edge and STROBE_EN on the
first falling edge, and moves each bit on clk_late through the same bridges and delays as
``sarctl``. The trials are one above, one below and one above the rounding code. The first trial
starts from normal mode and read 103 to 168 mV higher at the strobe than the third trial at the
same code (the three runs below), so it only sets the history of the other two, which G and Vx are
fitted to. The channel's own first decision shows the same. At tt_1v80_27 it read -189 mV at code
64, where the fit gives -337 mV.

The latch threshold is the middle of the rising and falling staircases of the latch bench's deck,
read at its 0.5 mV resolution. Divided by G it is under 2 uV at the op-amp input at every corner.

Rf is read from the feedback block alone, as the design review asked. In a mismatch sample that
deck draws another resistor than the channel's, so the model then differs from the channel's part
by the resistor's own mismatch. Samples are therefore compared as distributions only (see below).

Agreement with the channel
--------------------------

Figures from ``signoff sim signoff/ermtrimtia.toml model --corner CORNER --samples 0``, nominal
sample, 7.5 uA. The ss_1v62_m40 and ff_1v98_105 runs are of commit 74123bd. At tt_1v80_27 the run of
commit 172b423 and the nominal sample of the seed run below (commit 74123bd) printed the same
figures, as the two commits did at the other corners. The channel's figures are transistor
level with the extracted core, and all others are model figures. ``make model CORNER=ss_1v62_m40
IIN=7.5e-6`` at commit 4f181c7 printed the same figures at ss_1v62_m40.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt_1v80_27
     - ss_1v62_m40
     - ff_1v98_105
   * - Offset at code 64 (mV)
     - model (unity deck)
     - -0.2466
     - -0.2177
     - -0.4068
   * - Mean trim step (mV)
     - model (unity deck)
     - 0.2310
     - 0.2277
     - 0.2344
   * - Half-step unit (mV)
     - model (unity deck)
     - -0.1155
     - -0.1136
     - -0.1173
   * - Gain at the strobe G (V/V)
     - model (decide deck)
     - 605
     - 846
     - 460
   * - Crossing offset Vx (mV)
     - model (decide deck)
     - 0.311
     - 0.291
     - 0.217
   * - Latch threshold L (mV of OUT - VREF)
     - model (latch deck)
     - +0.25
     - +1.25
     - -0.75
   * - Threshold shift (mV)
     - model
     - +0.196
     - +0.179
     - +0.098
   * - Code with no shift
     - model
     - 65
     - 65
     - 66
   * - Code found by the model
     - model
     - 66
     - 66
     - 66
   * - Code found by the controller
     - extracted (channel deck)
     - 66
     - 66
     - 66
   * - Residual offset, model (mV)
     - model
     - 0.2154
     - 0.2372
     - 0.0625
   * - Calibrated offset, channel (mV)
     - extracted (channel deck)
     - 0.2154
     - 0.2372
     - 0.0626
   * - Rf at 7.5 uA (kOhm)
     - model (feedback deck)
     - 40.009
     - 43.774
     - 36.095
   * - Loaded gain A (dB)
     - model (gain deck)
     - 77.8
     - 79.0
     - 74.0
   * - OUT at 7.5 uA, model (V)
     - model
     - 0.699832
     - 0.671638
     - 0.729019
   * - OUT at 7.5 uA, channel (V)
     - extracted (channel deck)
     - 0.699832
     - 0.671639
     - 0.729016
   * - Model less channel (mV), row ``model_agreement``
     - model and extracted
     - 0.0008
     - 0.0012
     - 0.0026
   * - Input-referred noise, 1 kHz to 1 MHz (nA)
     - model (noise deck)
     - 1.183
     - 0.998
     - 1.428
   * - Rf thermal noise over the band (nA)
     - model
     - 0.643
     - 0.542
     - 0.760

At tt_1v80_27 and ss_1v62_m40 the controller keeps code 66, although the static offset there lies
0.100 mV (tt) and 0.122 mV (ss) above the half-step threshold. The channel bench counts that as one
decision of the op-amp against the static residual (``decision_errors_opamp`` 1), and its
calibrated offset is +0.215 mV and +0.237 mV, where the model's table gives -0.016 mV and +0.009 mV
at code 65. The model's shift finds the same code as the controller. Had its search left the shift
out, it would have stopped at code 65, and ``error_mv`` would have been 0.231 mV at tt and 0.229 mV
at ss (computed from the same runs' records with the same gain). At ff_1v98_105 the shift of
+0.098 mV leaves the code where rounding puts it. A wrong decision in the channel that the model
does not make moves ``error_mv`` by at least one step, about 0.23 mV.

To see that, we ran the model bench once at tt_1v80_27 on a copy of the project with the planted
controller fault ``sar_cmp_polarity`` applied (CMP read inverted). The controller ran to code 0, the
channel's calibrated offset was -15.13 mV, and ``error_mv`` was 15.32 mV, so ``model_agreement``
failed (model and extracted core, same command on the patched copy of commit 4f181c7).

The 1 to 3 uV left at nominal was not split into its parts. The unity-gain offset of the core
alone and the normal-mode offset of the channel come from different circuits, and the gain is
linearised, so a few microvolts are expected.

The figures above are of the design before the latch's kickback was neutralised and the half step
dumped to VREF (commit 0562be0). On the design after it, ``signoff sim signoff/ermtrimtia.toml model
--corner ff_1v98_105 --samples 0`` (commit af062c9, extracted core) gave a decide-phase shift of
-0.053 mV (gain at the strobe 461, threshold 0.065 mV), code 66 from both the model and the
controller, a channel offset of +0.0625 mV and ``error_mv`` 0.0025 mV. The CI run named in the README
holds the three corners.

Spread over seeds
-----------------

``make model CORNER=... IIN=7.5e-6 SEEDS=1000`` runs the model bench at the nominal sample and at
ten fixed-seed mismatch samples, then draws 1000 parts from the samples' means and sigmas of the
offset at 64, the carry step, the bit weights, the half-step unit and the threshold shift. The record
``doc/model_seeds_CORNER.rst`` puts the model's mean and sigma of the calibrated offset beside those
of the channel's ten samples, which the same bench runs. At tt_1v80_27 (commit 74123bd, model
against the channel's deck on the extracted core) it gave:

.. list-table::
   :header-rows: 1

   * - Calibrated offset (mV)
     - Model, 1000 seeds
     - Channel, 10 samples
   * - Mean
     - +0.204
     - +0.222
   * - Sigma
     - 0.072
     - 0.056
   * - Worst magnitude
     - 0.361
     - 0.324

Both are centred about 0.2 mV above zero, where rounding alone would centre them, because the
threshold shift (mean +0.202 mV, sigma 0.016 mV over the ten samples) moves every part's final code
up by about one step. Each deck of a sample is another part, so the samples are compared as
distributions only. In the same run ``error_mv`` was 0.23 to 1.28 mV at the mismatch samples, and
at most 0.26 mV of each came from the two parts' offsets. The rest is Rf, since the feedback deck
draws another resistor than the channel's (1 mV at 7.5 uA is 0.33 % of Rf). The row is judged on
the nominal sample alone.

``doc/model_seeds_ss_1v62_m40.rst`` was written by an earlier model, which had no threshold shift
and no channel column, and has not been rerun.

CPU time
--------

CPU seconds of each deck in the nominal runs of commit 74123bd, as the model bench records them
(``model.json`` in the run folder, printed by ``make model``). The tt_1v80_27 figures are those of
the seed run's nominal sample.

.. list-table::
   :header-rows: 1

   * - Deck
     - tt_1v80_27
     - ss_1v62_m40
     - ff_1v98_105
   * - channel
     - 271.3
     - 239.4
     - 227.0
   * - decide (transient)
     - 103.2
     - 80.0
     - 90.7
   * - decide (operating point)
     - 9.0
     - 6.7
     - 6.6
   * - unity
     - 16.0
     - 9.6
     - 17.0
   * - latch
     - 11.4
     - 11.4
     - 11.5
   * - noise
     - 9.0
     - 9.1
     - 7.9
   * - gain
     - 6.3
     - 6.0
     - 6.1
   * - feedback
     - 0.4
     - 0.2
     - 0.3
   * - Total
     - 426.5
     - 362.4
     - 367.1

The three runs take 19.3 CPU-minutes, of which the channel deck is 12.3, so the model bench cannot
come near 8 CPU-minutes for the three corners while it runs the channel's own deck. They ran two at
a time beside other simulations on an 8-core machine. Measured around the whole command, with Python
and signoff included, the ss_1v62_m40 and ff_1v98_105 runs took 370 and 374 s. The decide transient
costs 27 to 34 s per trial, which is why it has three. The seed run at tt_1v80_27 (eleven runs,
``-j 2``) took 73.5 CPU-minutes and 40 minutes of wall time.

Drift
-----

The drift bench (``python3 -m model.bench drift``) runs the unity-gain offsets of the core,
feedback network and switches at 27 C, searches, runs them again at 105 C, and gives the model's
drift as the change of the offset at the held code over 78 C. It then reads that code on the
transistors in normal mode at -40 C, 27 C and 105 C, which is the design review's temperature case.
The figures below come from ten samples at tt_1v80_27 (``signoff sim signoff/ermtrimtia.toml drift
--corner tt_1v80_27 -j 1``, extracted core) at commit e52eb15, before the sink got its own bias
diode. They have not been rerun since.

.. list-table::
   :header-rows: 1

   * - Figure
     - Range over ten samples
   * - Model drift, 27 to 105 C (uV/C)
     - -1.74 to -1.17 (median magnitude 1.50)
   * - Transistors, same code, 27 to 105 C (uV/C)
     - -1.74 to -1.17
   * - Transistors, same code, 27 to -40 C (uV/C)
     - -1.42 to -0.31
   * - Offset at 105 C on transistors (mV)
     - -0.216 to -0.039
   * - Offset at -40 C on transistors (mV)
     - -0.082 to 0.112

A nominal run of the drift bench at commit 74123bd (``signoff sim signoff/ermtrimtia.toml drift
--corner tt_1v80_27 --samples 0``, extracted core) gave -1.524 uV/C from the model and -1.525 uV/C on
the transistors from 27 to 105 C, at code 65. The drift bench's search has no threshold shift, so it
holds the rounding code, one below the code that the channel finds at this corner.

Each sample's model figure and its transistor figure at 105 C agreed to within 1 nV/C. The review's
first estimate gave +0.9 to +1.8 uV/C, the same size with the opposite sign. That estimate's bench
and sign convention were not kept, so the sign difference was not traced.

Planted fault
-------------

``tests/faults/feedback_resistor_short.patch`` types the feedback resistor's length as 112 um
instead of 122 um. The model reads Rf from the feedback block, so the row
``model_feedback_resistance`` (the model's Rf at tt_1v80_27, 39.4 to 40.6 kOhm) must fail with it.
The row comes from its own bench, ``model_feedback``, which runs the model's feedback deck alone,
so the fault run needs no channel. On a patched copy of commit dcb7b39, ``signoff sim
signoff/ermtrimtia.toml model_feedback --corner tt_1v80_27 --samples 0`` printed 36.76 kOhm against
40.01 kOhm without the fault (schematic feedback block), and the row missed. The model_agreement row
cannot catch such a slip, since the model and the channel both see the short resistor.
