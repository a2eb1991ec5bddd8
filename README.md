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

Figures below come from the CI run of commit 7f4ad40 from a clean clone (`.ci/run`, which calls
`make check`). They are the worst over the locked corners and over ten fixed-seed mismatch samples where
the row has them. Every bench that includes the core ran on its extracted netlist (bandwidth, loop phase
margin, op-amp gain, and the channel, trim and linearity benches). The operating-point benches
(opamp_op, trim_op) and the SC device bench place the blocks on their own and ran on the schematic.
The model's and the controller's rows are in the next table.

| Row | Limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_105 | Status |
|---|---|---|---|---|---|
| Offset after calibration, worst of 10 samples (mV) | <= 0.6 | 0.129 | 0.123 | 0.358 | met |
| Offset before calibration, worst of 10 samples (mV) | printed | 2.03 | 2.04 | 2.15 | stretch |
| Calibration time after reset release (us) | <= 20 | 9.75 | 9.75 | 9.75 | met |
| Supply current, dark, after calibration (uA) | <= 120 | 106.0 | | | met |
| Transimpedance over 0 to 15 uA (kOhm) | 39.4 to 40.6 at tt, 32 to 48 | 40.00 | 43.77 | 36.09 | met |
| Bandwidth with 2 pF (MHz) | >= 1 | 2.32 | 1.82 | 3.06 | met |
| Loop phase margin, worst of 0 to 15 uA (deg) | >= 55 | 78.1 | 93.5 | 62.5 | met |
| Op-amp gain loaded by the feedback network (dB) | >= 68 | 77.0 | 78.6 | 72.6 | met |
| Deviation from the best-fit line (mV) | <= 0.6 | 0.001 | 0.0005 | 0.0025 | met |
| Unity-gain phase margin (deg) | >= 45 | 68.2 | 60.0 | 69.0 | met |
| Input-referred noise, 1 kHz to 1 MHz, .noise estimate (nA) | <= 1.5 | 1.14 | | | stretch, met |
| Trim range, smaller end (mV) | >= 12 | 14.61 | 14.42 | 14.81 | met |
| Largest trim step (mV) | <= 0.4 | 0.235 | 0.235 | 0.238 | met |
| Trim range over 10 mismatch samples (mV) | >= 12 | 13.46 | 13.26 | 13.68 | met |
| Largest trim step over 10 mismatch samples (mV) | <= 0.4 | 0.284 | 0.295 | 0.280 | met |
| Op-amp saturation margin, worst device (mV) | >= 0 | 42.9 | 48.4 | 32.0 | met |
| Trim reference saturation margin (mV) | >= 0 | 42.7 | 46.2 | 31.8 | met |
| Trim DAC saturation margin, units, cascodes and bias (mV) | >= 0 | 61.5 | 56.8 | 55.4 | met |
| Input SC saturation margin at 10 uA, 0.9 V (mV) | >= 0 | 44.2 | 44.4 | 45.2 | met |
| Tail SC saturation margin at 10 uA, 0.9 V (mV) | >= 0 | 49.2 | 58.8 | 37.6 | met |

| Row (CI run of commit 7f4ad40) | Limit | Figure | Source | Status |
|---|---|---|---|---|
| Model less transistors at 7.5 uA (mV) | <= 0.5 | 0.0011 / 0.0002 / 0.0030 (tt / ss / ff) | model and extracted core | met |
| Offset drift, 27 to 105 C, worst of 10 samples at tt (uV/C) | <= 10 | 1.74 (median 1.50) | model | stretch, met |
| Controller testbench failures | 0 | 0 | RTL, Verilator | met |
| Unknown outputs after reset | 0 | 0 | RTL, Icarus | met |
| Route violations | 0 | 0 | routed, sky130hd | met |
| Setup / hold slack, slow Liberty, 5 % derate (ns) | >= 0 | 477.6 / 0.685 | routed | met |
| Setup / hold slack, fast Liberty, 5 % derate (ns) | >= 0 | 479.2 / 0.211 | routed | met |

The core's own configuration (`signoff/core.toml`) passed in the same run: zero DRC errors (KLayout and
Magic), an LVS match, the op-amp gain on the extracted core, and its layout fault caught. The whole CI
run took 41.1 minutes of wall time on 8 cores (307 minutes of CPU), over the 30-minute aim, because
the stacked DAC units doubled the core's device count. The trim and channel benches take most of it,
and on a two-core machine the same run would take over two hours. All four planted faults were caught.

`signoff/pending` is empty: every row is built and met in that run.
`doc/trim_mismatch.rst` holds the seed record of the trim step (100 seeds at ss_1v62_m40 and at
ff_1v98_105, schematic), and `doc/design_review.rst` keeps the review's cases with the runs that cover
them. `doc/crossings.rst` holds the crossing-corner run (schematic, ten corners): all 19 nominal rows are
met there, the mismatch rows are not run at those corners.

## Blocks

Each block is one SPICE subcircuit under `ip/`, written by hand except the unit arrays of trimdac and trimref,
which `scripts/unit_arrays.py` types out. The controller is SystemVerilog under `rtl/`.

| Block | File | Ports | Content |
|---|---|---|---|
| sc_nfet_in | ip/sc_nfet_in.spice | d g s b | one unit of the input pair's self-cascode |
| sc_nfet_tail | ip/sc_nfet_tail.spice | d g s b | one 5 uA unit of the bias mirror's self-cascode |
| opamp | ip/opamp.spice | vdd vss inp inn out ibias dec decb d1 d2 | Miller two-stage op-amp, IBIAS diode, Cc with Rz and its switch |
| dac_unit | ip/dac_unit.spice | d g vdd | one DAC or bias diode unit, two 1/20 um pfet_01v8_lvt in series |
| trimref | ip/trimref.spice | vdd vss vref ibias vbp | replica pair on a 40 mV slice of VREF, 16/4 um mirror and a diode of 158 units, sets the DAC unit current |
| trimdac | ip/trimdac.spice | vdd vss code0..code6 dec d1 d2 vbp ibias vref | 7-bit offset-binary PMOS steering DAC of stacked units, a cascode per bit source and its bias, fixed and half-step units |
| core | ip/core.spice | vdd vss inp inn out ibias vref dec decb code0..code6 | opamp, trimref and trimdac |
| feedback | ip/feedback.spice | out in vss | Rf (res_high_po, 40.0 kOhm at tt) with Cf (cap_mim_m3_1, 1.82 pF) |
| calsw | ip/calsw.spice | vdd vss in inn out vref vref_pd cal ug dec | S_in, S_pd, S_ref and the S_ug T switch, lvt transmission gates |
| latch | ip/latch.spice | vdd vss inp inn clk q | StrongARM latch with an RC on the VREF side and MOS capacitors that cancel the pair's kickback, and NAND SR latch |
| ermtrimtia | ip/ermtrimtia.spice | vdd vss in out vref ibias clk clk_late cmp code0..code6 cal strobe_en | the channel with the kit cells that drive the DAC bits and strobe, and the kit delay chain that times S_ug, S_ref and clk_late |
| sarctl | ip/sarctl.spice | vdd vss clk clk_late rst_n cmp code0..code6 cal strobe_en done | simulation view of the controller: sar_cal through d_cosim, bridges and kit buffers |
| sar_cal | rtl/sar_cal.sv | clk clk_late rst_n cmp code[6:0] cal strobe_en done | calibration controller |

Some ports differ from the block table of "ermtrimtia architecture" (section Blocks and ports). trimdac
has vss, for its local inverters, ibias, for its cascode bias, and vref, where the half-step unit
idles. calsw has vref_pd, the separate branch from the VREF pin that S_pd returns through. sar_cal no
longer drives ug and dec: the top decodes S_ug and S_ref from its delay chain, so their order is set
by kit gates, and it takes clk_late from the chain's end to apply each decision and the next trial
code in the unity-gain phase.

## Layout

The core (op-amp, trim reference and trim DAC) is drawn by `scripts/core_layout.py` with gdstk as
`build/gds/core.gds`: rows of kit devices with their wiring in channels between the rows and vertical
spines on the left. The input pair is a common-centroid array of its self-cascode units with the
replica pair beside it, the load pair is interdigitated, and the DAC units and the reference diode
share one array with a ring of dummies, each bit point-symmetric about the array's centre. The
compensation capacitor is the MIM at the bottom left. The core is 2.38e5 um2 (core sign-off run).

![Core layout](doc/core_layout.png)

## Running it

The project needs these tools on PATH: `signoff` (the sign-off command, installed on the machine; only a
last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means every failure is on the pending list),
ngspice 45 with XSPICE and its vlnggen script, Verilator, Icarus Verilog, Yosys and OpenROAD with the
stock OpenROAD-flow-scripts under `$FLOW_HOME`, make and g++, Python 3 with gdstk 1.0.3 (the layout
script), KLayout's Python module (the rendering) and matplotlib (the datasheet's plots, outside CI), and
the SKY130 PDK under `$PDK_ROOT`. Each command below builds what it needs on a fresh machine.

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
| Model less channel at 7.5 uA (mV) | <= 0.5 | 0.0008 | 0.0012 | 0.0026 | met |
| Code found by the model / by the controller | | 66 / 66 | 66 / 66 | 66 / 66 | |
| Threshold shift of the decisions, model (mV) | printed | +0.196 | +0.179 | +0.098 | |
| Feedback resistance read by the model (kOhm) | 39.4 to 40.6 at tt | 40.01 | 43.77 | 36.09 | met |
| Offset drift, 27 to 105 C, model, worst of 10 samples (uV/C) | <= 10 | 1.74 | | | stretch, met |

The first four rows come from `signoff sim signoff/ermtrimtia.toml model --corner CORNER --samples 0`,
one corner at a time (model, and the channel's deck on the extracted core with the feedback network,
switches and latch as schematic), at commit 74123bd for ss_1v62_m40 and ff_1v98_105 and at commits
172b423 and 74123bd, with the same figures, for tt_1v80_27. The three runs take about 19 CPU-minutes,
12 of them in the channel's deck. The drift row comes from `signoff sim signoff/ermtrimtia.toml drift
--corner tt_1v80_27` at commit e52eb15 and was not rerun. The median drift of its ten samples is
1.50 uV/C. `doc/model_seeds_tt_1v80_27.rst` puts the model's spread over 1000 seeds beside the
channel's ten samples (calibrated offset +0.204 mV mean and 0.072 mV sigma against +0.222 mV and
0.056 mV).

| Command | What it does |
|---|---|
| `make model-test` | the pytest tests of the model and its measurement functions, in `tests/cases/`; `make check` runs them first |
| `make model CORNER=ss_1v62_m40 IIN=7.5e-6` | runs the model bench at one point and prints the model beside the channel |
| `make model CORNER=ss_1v62_m40 IIN=7.5e-6 SEEDS=1000` | also runs ten mismatch samples and writes the model's Monte Carlo of the calibrated offset beside the channel's ten samples into `doc/model_seeds_CORNER.rst` |

The planted fault `feedback_resistor_short` shortens the feedback resistor and is caught by the
model's own reading of Rf, which the bench `model_feedback` gives alone.
