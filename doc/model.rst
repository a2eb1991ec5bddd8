Error and noise model
=====================

The model in ``model/`` predicts the channel's output after calibration and its input-referred
noise from a handful of block runs made at the same corner and mismatch sample. It is written in
Python with numpy and scipy, and every parameter it uses comes from a simulation of that run.

Equations
---------

The search is that of the controller. The code starts at 64, each bit is tried from bit 6 down, and
a trial is kept when the offset in the decide phase is at or below zero. The half-step unit flows
only in the decide phase, so it shifts the comparison by half a step and the result rounds. In
normal mode the residual is the offset at the final code.

The offset at every code is built from bit weights on both sides of the major carry. Codes from 64
up use the offset at 64 and the weights of bits 0 to 5 measured from 64. Codes below use the offset
at 63 and the weights measured down from 63. The measured 63 to 64 step joins the halves, so the
DAC's error at the carry and its DNL elsewhere are carried as simulated.

The output in normal mode is

    OUT = VREF + Vres - Iph Rf A / (1 + A)

where Vres is the residual, Rf the chord resistance of the feedback block at Iph, and A the
op-amp's DC gain loaded by the feedback network at that photocurrent. The input-referred noise is
the density from ``.noise`` integrated from 1 kHz to 1 MHz (``model.measure.rms_noise``, exact for
white and 1/f segments). The thermal noise of Rf over the same band is printed beside it.

Block runs
----------

The model bench (``python3 -m model.bench model``) writes its own decks into its run folder and
includes the corner's header and netlist. The core is the extracted layout, and the feedback
network and switches are the schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Gives
   * - weights
     - core, feedback network and switches, as in the channel
     - ``.noise`` in normal mode at code 64, VREF and Rf, then unity-gain offsets at codes 64, 63,
       the six single bits above 64 and the six below 63, and code 64 with the half-step unit on
   * - gain
     - core and feedback network, loop open for AC only, as in opamp_ac
     - A at the photocurrent and the code found
   * - tia
     - the weights circuit in normal mode at the code found and the photocurrent
     - OUT on transistors

The unity-gain offsets are taken with S_ug closed and S_pd parking IN, which is the calibration's
unity-gain phase. For the half-step point the core's DEC is driven high while the switches' DEC is
held low, so S_ref stays open and the loop still settles. The weights and tia runs share one element
list, so a mismatch sample draws the same devices in both. Rf is the drop across the feedback block
over the photocurrent, read in place in normal mode at code 64 (1 uA stands in for the dark point).
A first version read Rf from a deck of the feedback block alone. That deck draws another resistor,
and over ten samples at ss_1v62_m40 the model then missed the transistors by up to 2.35 mV, so the
in-place reading replaced it. The tia run repeats the unity-gain offset
at code 64 and the bench fails if it differs from the weights run by more than 0.1 uV.

Agreement with the transistors
------------------------------

Figures from ``signoff sim signoff/ermtrimtia.toml model --corner CORNER``, nominal sample, 7.5 uA,
extracted core. They are model figures except the transistor output. Two mismatch samples at
ss_1v62_m40 gave errors of 0.0006 mV and 0.0014 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27
     - ss_1v62_m40
     - ff_1v98_105
   * - Code found
     - 65
     - 65
     - 66
   * - Offset at code 64 (mV)
     - -0.244
     - -0.218
     - -0.398
   * - Mean trim step (mV)
     - 0.231
     - 0.228
     - 0.234
   * - Half-step unit (mV)
     - -0.115
     - -0.114
     - -0.117
   * - Residual offset (mV)
     - -0.0135
     - 0.0086
     - 0.0709
   * - Rf (kOhm)
     - 40.01
     - 43.77
     - 36.09
   * - Loaded gain (dB)
     - 77.7
     - 79.1
     - 73.8
   * - OUT, model (V)
     - 0.69960
     - 0.67141
     - 0.72903
   * - Model less transistors (mV)
     - 0.0011
     - 0.0002
     - 0.0030
   * - Input-referred noise (nA)
     - 1.140
     - 0.968
     - 1.374
   * - Rf thermal noise (nA)
     - 0.643
     - 0.542
     - 0.760

The error is a few microvolts because the model and the transistors share every block's netlist.
What is left comes from superposing the bit weights and from the gain's linearisation.

Drift
-----

The drift bench (``python3 -m model.bench drift``) runs the weights circuit at 27 C, searches, runs
it again at 105 C, and gives the model's drift as the change of the offset at the held code over
78 C. It then reads that code on the transistors in normal mode at -40 C, 27 C and 105 C, which is
the design review's temperature case. Ten samples at tt_1v80_27 (``signoff sim
signoff/ermtrimtia.toml drift --corner tt_1v80_27 -j 1``, seeds of signoff's default sample run,
extracted core) gave:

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

Each sample's model figure and its transistor figure at 105 C agree to within 1 nV/C. The review's
first estimate gave +0.9 to +1.8 uV/C, the same size with the opposite sign. That estimate's
bench and sign convention were not kept, so the sign difference was not traced.

Planted fault
-------------

``tests/faults/feedback_resistor_short.patch`` types the feedback resistor's length as 112 um
instead of 122 um. The model reads Rf from the feedback block, so the row
``model_feedback_resistance`` (the model's Rf at tt_1v80_27, 39.4 to 40.6 kOhm) must fail with it.
In ``signoff run signoff/ermtrimtia.toml --only faults`` the patched copy's model bench at
tt_1v80_27 (extracted core, schematic feedback block) printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Design
     - With the fault
   * - Rf read by the model (kOhm)
     - 40.01
     - 36.76
   * - OUT at 7.5 uA, model (V)
     - 0.69960
     - 0.72397
   * - Input-referred noise (nA)
     - 1.140
     - 1.214
   * - Model less transistors (mV)
     - 0.0010
     - 0.0011

The model still agrees with the transistors under the fault, as it should, since both see the short
resistor. The model_agreement row cannot catch such a slip, which is why the fault is aimed at the
model's own reading of Rf.
