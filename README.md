# ermtrimtia

ermtrimtia is a self-calibrating transimpedance channel for the back-facet monitor photodiode of a laser
driver, on SKY130 (sky130A), for 1.62 V to 1.98 V and -40 C to 105 C. The photodiode's cathode sits at VDD
and its anode drives IN, so OUT falls from 1.0 V in the dark to 0.4 V at 15 uA through a 40 kOhm feedback
resistor. Once after reset, a successive-approximation loop trims the op-amp's input offset with a 7-bit
current DAC. The channel then runs as a plain transimpedance amplifier with the code held.

The op-amp is a Miller two-stage amplifier whose input pair and tail are asymmetric-threshold self-cascodes
(an nfet_01v8_lvt drain device over an nfet_01v8 source device, gates tied). The DAC's unit current comes
from a replica of the input pair driven by a slice of VREF, so the trim step is a fixed input-referred
voltage over process and temperature.

```
                        VDD
                         |
                    photodiode, 2 pF
                         |
   OUT o----+---[Rf || Cf]---+---o IN ----S_pd---- VREF (own branch)
            |                |
            |              S_in
            |                |
            |               INN ----S_ref---- VREF
            |                |
            |          +-----+--------------------+
            |          |  -   core: op-amp,       |
            |  VREF ---|  +   trim DAC and its    |---+
            |          |      reference           |   |
            |          +--------------------------+   |
            |                ^ CODE[6:0], DEC         |
            +-----------------------------------------+  OUT is the op-amp output
            |
           INN -----S_ug (T switch, middle to VREF)---- OUT
           OUT, VREF ---> StrongARM latch ---> SR latch ---> CMP
           CLK, RST_N, CMP ---> SAR controller ---> CODE, CAL, STROBE_EN, DONE
           CLK, CAL, STROBE_EN ---> kit delay chain ---> S_ug, S_ref, DEC, CLK_LATE
```

## Results

Figures below come from the CI run of commit 0627414 from a clean clone (`.ci/run` with an empty HOME,
which calls `make check`). They are the worst over the locked corners and over ten fixed-seed mismatch
samples where the row has them. Every bench that includes the core ran on its extracted netlist
(bandwidth, loop phase margin, op-amp gain, and the channel, trim and linearity benches). The
operating-point benches (opamp_op, trim_op), the SC device bench and the latch bench place their blocks on
their own and ran on the schematic. The core's configuration and the unity-gain crossing configuration
(`signoff/ug_crossing.toml`) ended in SIGNOFF PASS and the channel's in SIGNOFF OPEN: every locked row
is met, and the one row that fails is the project's own decision row at ff_1v98_105, which stands in
`signoff/pending`. Only SIGNOFF PASS is signed off.

| Row | Limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_105 | Status |
|---|---|---|---|---|---|
| Offset after calibration, worst of 10 samples (mV) | <= 0.6 | 0.109 | 0.110 | 0.125 | met |
| Offset before calibration, worst of 10 samples (mV) | printed | 2.30 | 2.21 | 2.48 | stretch |
| Calibration time after reset release (us) | <= 20 | 9.75 | 9.75 | 9.75 | met |
| Supply current, dark, after calibration (uA) | <= 120 | 107.3 | | | met |
| Transimpedance over 0 to 15 uA (kOhm) | 39.4 to 40.6 at tt, 32 to 48 | 40.00 | 43.77 | 36.09 | met |
| Bandwidth with 2 pF (MHz) | >= 1 | 2.19 | 1.76 | 2.68 | met |
| Loop phase margin, worst of 0 to 15 uA (deg) | >= 55 | 75.0 | 88.2 | 66.6 | met |
| Op-amp gain loaded by the feedback network (dB) | >= 68 | 77.0 | 78.6 | 72.6 | met |
| Deviation from the best-fit line (mV) | <= 0.6 | 0.001 | 0.0005 | 0.0025 | met |
| Unity-gain phase margin (deg) | >= 45 | 85.9 | 87.1 | 81.3 | met |
| Input-referred noise, 1 kHz to 1 MHz, .noise estimate (nA) | <= 1.5 | 1.15 | | | stretch, met |
| Trim range, smaller end (mV) | >= 12 | 14.61 | 14.42 | 14.81 | met |
| Largest trim step (mV) | <= 0.4 | 0.235 | 0.235 | 0.238 | met |
| Trim range over 10 mismatch samples (mV) | >= 12 | 13.45 | 13.24 | 13.66 | met |
| Largest trim step over 10 mismatch samples (mV) | <= 0.4 | 0.277 | 0.282 | 0.274 | met |
| Op-amp saturation margin, worst device (mV) | >= 0 | 42.9 | 48.4 | 32.0 | met |
| Trim reference saturation margin (mV) | >= 0 | 42.7 | 46.2 | 31.8 | met |
| Trim DAC saturation margin, units, cascodes, bias and the half-step park's sink (mV) | >= 0 | 49.2 | 55.8 | 40.3 | met |
| Input SC saturation margin, one pair side (four units, 2.5 uA each) at 10 uA, 0.9 V (mV) | >= 0 | 44.2 | 44.4 | 45.2 | met |
| Tail SC saturation margin, two units (5 uA each) at 10 uA, 0.9 V (mV) | >= 0 | 49.2 | 58.7 | 37.6 | met |

The project's own rows on the calibration decisions (`signoff/ermtrimtia.toml`), same run:

| Row | Limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_105 | Status |
|---|---|---|---|---|---|
| Decisions against the static residual, 10 samples | 0 | 0 | 0 | 1 (sample 6) | met at tt and ss, pending at ff |
| Op-amp misreads (OUT at the strobe against the static residual), 10 samples | 0 | 0 | 0 | 0 | met |
| Calibrated offset at the floor, 10 samples (mV) | <= 0.15 | 0.109 | 0.110 | 0.125 | met |
| Mean of the signed calibrated offset, 10 samples (mV) | -0.03 to 0.03 | -0.0015 | +0.0085 | +0.0070 | met at ff, printed elsewhere |
| Smallest static residual of a decision, 10 samples (uV) | printed | 4.3 | 3.2 | 6.1 | stretch |
| Samples with a decision inside the latch's band, 10 samples | 0 | 2 | 3 | 5 | stretch, missed |
| Latch threshold, kickback included, 10 samples (mV) | <= 10 | 6.75 | 7.25 | 6.75 | met |

The latch's band is its 10 mV offset limit over the op-amp's gain at the strobe (435 to 462 at tt,
541 to 625 at ss and 333 to 351 at ff in this run), 22, 17 and 29 uV at the input. The wrong decision
at ff (sample 6) lies at a static residual of -6.1 uV, which the op-amp read right and the latch read
wrong. The offset seed record (Calibrated offset over mismatch seeds, 100 seeds a corner on the
extracted core, this design) has 7 of 100 seeds with one wrong decision at ff_1v98_105 and 5 of 100
at tt_1v80_27, every one inside that seed's band, signed means of +0.0024 and +0.0058 mV, sigmas of
0.0665 and 0.0648 mV, and no seed beyond 0.15 mV (worst -0.1433 and -0.1250 mV). The op-amp's own
misreads, 0 in this run's ten samples, are 2 of 100 at ff and 5 of 100 at tt there, so the zero of
that row and of the tt and ss decision rows is not a margin (Design failures, Calibration decisions).

| Row (same run) | Limit | Figure | Source | Status |
|---|---|---|---|---|
| Model less calibrated channel at 7.5 uA (mV) | <= 0.5 | 0.0031 / 0.0019 / 0.0038 (tt / ss / ff) | model and extracted core | met |
| Offset drift, 27 to 105 C, worst of 10 samples at tt (uV/C) | <= 10 | 1.87 | model | stretch, met |
| Unity-gain phase margin at fs_1v98_m40, nominal (deg), `signoff/ug_crossing.toml` | >= 45 | 54.2 | extracted core | met |
| Controller testbench failures | 0 | 0 | RTL, Verilator | met |
| Unknown outputs after reset | 0 | 0 | RTL, Icarus | met |
| Route violations | 0 | 0 | routed, sky130hd | met |
| Setup / hold slack, slow Liberty, 5 % derate (ns) | >= 0 | 0.243 / 0.668 | routed | met |
| Setup / hold slack, fast Liberty, 5 % derate (ns) | >= 0 | 1.17 / 0.203 | routed | met |

The slow setup slack is that of the path from CMP, constrained to arrive 3 ns after CLK, to the
registers clocked by clk_late, constrained 4.5 to 12.5 ns after CLK (`flow/constraint.sdc`). In the same
run's channel benches clk_late follows CLK by 7.0 to 7.2 ns at tt_1v80_27, 11.9 to 12.3 ns at
ss_1v62_m40 and 5.3 to 5.4 ns at ff_1v98_105, and S_ug turns 2.66 ns or more after the latch
resolves (R9).

The core's own configuration (`signoff/core.toml`) passed in the same run: zero DRC errors (KLayout and
Magic), an LVS match, the op-amp gain on the extracted core, and its layout fault caught. All four
planted faults of the channel's configuration were caught. The whole run took 27.1 minutes of wall
time on 8 cores and 189.4 CPU-minutes, within 30 minutes but over the aims of 25 minutes and 150
CPU-minutes; the channel's 33 runs take 117.4 of them (CI time, written by `make cpu-table` from that
run's folders).

`signoff/pending` lists what is not met: the ff decision row, CI's wall and CPU time, and the crossing
run's one miss. `doc/crossings.rst` holds the crossing run (extracted core, 20 corners, nominal
sample): every row is met at every crossing but one decision, at sf_1v62_105, which goes against a
static residual of +4.2 uV, and the supply current is 107.1 to 108.2 uA. `doc/trim_mismatch.rst`
holds the seed record of the trim step, and `doc/design_review.rst` keeps the review's cases with the
runs that cover them.

## Blocks

Each block is one SPICE subcircuit under `ip/`, written by hand except the unit arrays of trimdac and trimref,
which `scripts/unit_arrays.py` types out. The controller is SystemVerilog under `rtl/`.

| Block | File | Ports | Content |
|---|---|---|---|
| sc_nfet_in | ip/sc_nfet_in.spice | d g s b | one unit of the input pair's self-cascode |
| sc_nfet_tail | ip/sc_nfet_tail.spice | d g s b | one 5 uA unit of the bias mirror's self-cascode |
| opamp | ip/opamp.spice | vdd vss inp inn out ibias dec decb d1 d2 | Miller two-stage op-amp, IBIAS diode, sink gates fed from it through a hold switch that opens in the decide phase, Cc (4.83 pF) with Rz and its switch and the switch's dummy |
| dac_unit | ip/dac_unit.spice | d g vdd | one DAC or bias diode unit, two 1/20 um pfet_01v8_lvt in series |
| trimref | ip/trimref.spice | vdd vss vref ibias vbp | replica pair on a 40 mV slice of VREF, 16/4 um mirror and a diode of 158 units, sets the DAC unit current |
| trimdac | ip/trimdac.spice | vdd vss code0..code6 dec d1 d2 vbp ibias | 7-bit offset-binary PMOS steering DAC of stacked units, a cascode per bit source and its bias, fixed and half-step units, and the diode at d2's level where the half step parks outside the decide phase |
| core | ip/core.spice | vdd vss inp inn out ibias vref dec decb code0..code6 | opamp, trimref and trimdac |
| feedback | ip/feedback.spice | out in vss | Rf (res_high_po, 40.0 kOhm at tt) with Cf (cap_mim_m3_1, 1.82 pF) |
| calsw | ip/calsw.spice | vdd vss in inn out vref vref_pd cal ug dec | S_in, S_pd, S_ref and the S_ug T switch, lvt transmission gates |
| latch | ip/latch.spice | vdd vss inp inn clk q | StrongARM latch with an RC on the VREF side and MOS capacitors that cancel the pair's kickback, and NAND SR latch |
| ermtrimtia | ip/ermtrimtia.spice | vdd vss in out vref ibias clk clk_late cmp code0..code6 cal strobe_en | the channel with the kit cells that drive the DAC bits and strobe, and the chain of eighteen clkdlybuf4s50_1 that times S_ug, S_ref and clk_late |
| sarctl | ip/sarctl.spice | vdd vss clk clk_late rst_n cmp code0..code6 cal strobe_en done | simulation view of the controller: sar_cal through d_cosim, bridges and kit buffers |
| sar_cal | rtl/sar_cal.sv | clk clk_late rst_n cmp code[6:0] cal strobe_en done | calibration controller |

Some ports differ from the block table of "ermtrimtia architecture" (section Blocks and ports). trimdac
has vss, for its local inverters, and ibias, for its cascode bias and the half-step park. calsw has vref_pd, the separate branch from the VREF pin that S_pd returns through. sar_cal no
longer drives ug and dec: the top decodes S_ug and S_ref from its delay chain, so their order is set
by kit gates, and it takes clk_late from the chain's end to apply each decision and the next trial
code in the unity-gain phase.

## Layout

The core (op-amp, trim reference and trim DAC) is drawn by `scripts/core_layout.py` with gdstk as
`build/gds/core.gds`: rows of kit devices with their wiring in channels between the rows and vertical
spines on the left. The input pair is a common-centroid array of its self-cascode units with the
replica pair beside it, the load pair is interdigitated, and the DAC units and the reference diode
share one array with a ring of dummies, each bit point-symmetric about the array's centre. The
compensation capacitor is the MIM at the bottom left. The core is 2.445e5 um2 (core sign-off run of commit 761d191).

![Core layout](doc/core_layout.png)

## Running it

The project needs these tools on PATH: `signoff` (the sign-off command, installed on the machine; only a
last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means every failure is on the pending list),
ngspice 45 with XSPICE and its vlnggen script, Verilator, Icarus Verilog, Yosys and OpenROAD with the
stock OpenROAD-flow-scripts under `$FLOW_HOME`, make and g++, Python 3 with gdstk 1.0.3 (the layout
script), KLayout's Python module (the rendering) and matplotlib (the datasheet's and seed records' plots), and
the SKY130 PDK under `$PDK_ROOT`. On a new machine run `scripts/setup.sh` once first: it installs
the Python packages pinned (gdstk 1.0.3, scipy 1.17.1, pytest 9.2.0, matplotlib 3.11.2) where they
are missing, and `.ci/run` calls it too. Each command below then builds what it needs.

| Command | What it does |
|---|---|
| `make typ` | builds the controller's co-simulation library, then runs the channel at tt_1v80_27 |
| `make check` | the test command: builds the co-simulation library and the core layout, prints `signoff/pending`, then runs `signoff run` on every configuration in `signoff/` (the channel and the core) |
| `make corners` | the whole sign-off configuration, every corner and mismatch sample |
| `make gmid` | gm/ID tables of the four devices at the three corners into `build/gmid`, summary in `doc/gmid.rst` |
| `make review` | the design review's extra runs (`scripts/review_runs.sh`) |
| `make datasheet` | writes `doc/datasheet.rst` from the last sign-off run's values |
| `make layout` | draws the core and runs `signoff run` on `signoff/core.toml` (DRC, LVS, extraction, gain on the extracted core, layout fault) |
| `make layout-png` | renders `doc/core_layout.png` with KLayout |
| `make crossings` | the benches at the five processes and the four supply and temperature extremes, the core extracted, table with margins and the channel's decisions in `doc/crossings.rst` |
| `make offset-seeds` | the channel on the extracted core with 100 fixed seeds at ff_1v98_105 and tt_1v80_27 and the model's seeds there, record in `doc/offset_seeds.rst` |
| `make trim-seeds` | the trim bench with 100 fixed seeds at ss_1v62_m40 and ff_1v98_105, record in `doc/trim_mismatch.rst` |
| `make flow` | the controller through the stock OpenROAD flow into `build/flow/orfs`, then its route violations and its slacks at the slow and fast Liberty corners with the 5 % derate |
| `make logic` | the controller's self-checking testbench (Verilator, `tb/sar_cal_tb.sv`) and its reset test (Icarus Verilog, `tb/sar_reset_tb.sv`) through `signoff sim` |

CI runs `.ci/run`, which installs what is missing and calls `make check`.

## Error and noise model

The Python model in `model/` (numpy and scipy) predicts OUT after calibration as VREF plus the
offset left by its own copy of the controller's search, less the photocurrent through Rf reduced by
the loop's finite gain, and the input-referred noise from the `.noise` density over 1 kHz to 1 MHz.
Its offset, bit weights and half-step unit come from the core alone in unity gain, Rf from the
feedback block alone, and gain and noise from their own decks. The search also takes the decide
phase's threshold shift, from a short run of the channel's top with the controller's outputs
played back, and the latch's threshold, from the latch bench's deck. The model bench then runs the
channel bench's deck, calibrated by the controller, and compares OUT at its 7.5 uA plateau.
`doc/model.rst` gives the equations, every run and the drift bench.

| Row | Limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_105 | Status |
|---|---|---|---|---|---|
| Model less channel at 7.5 uA (mV) | <= 0.5 | 0.0031 | 0.0019 | 0.0038 | met |
| Code found by the model / by the controller | | 65 / 65 | 65 / 65 | 66 / 66 | |
| Threshold shift of the decisions, model (mV) | printed | +0.005 | +0.010 | -0.006 | |
| Feedback resistance read by the model (kOhm) | 39.4 to 40.6 at tt | 40.01 | 43.77 | 36.09 | met |
| Offset drift, 27 to 105 C, model, worst of 10 samples (uV/C) | <= 10 | 1.87 | | | stretch, met |

These come from the CI run of commit 0627414 (the model bench at each corner, nominal sample, and the
drift bench's ten samples at tt_1v80_27). The controller's code comes from the channel bench's deck on
the extracted core, with the feedback network, switches and latch as schematic, and the other figures
from the model. Before the latch's kickback was cancelled, the model's shift was +0.196, +0.179 and
+0.098 mV (commits 172b423 and 74123bd), which is the bias that the channel then carried. The three
model runs take 17.8 CPU-minutes in CI (CI time). The offset seed record (Calibrated offset over
mismatch seeds) puts the model's spread over 1000 seeds beside the channel's 100 seeds at ff_1v98_105
and tt_1v80_27.

| Command | What it does |
|---|---|
| `make model-test` | the pytest tests of the model and its measurement functions, in `tests/cases/`; `make check` runs them first |
| `make model CORNER=ss_1v62_m40 IIN=7.5e-6` | runs the model bench at one point and prints the model beside the channel |
| `make model CORNER=ss_1v62_m40 IIN=7.5e-6 SEEDS=1000` | also runs ten mismatch samples and writes the model's Monte Carlo of the calibrated offset beside the channel's ten samples into `doc/model_seeds_CORNER.rst` |

The planted fault `feedback_resistor_short` shortens the feedback resistor and is caught by the
model's own reading of Rf, which the bench `model_feedback` gives alone.
