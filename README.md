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
           CLK, RST_N, CMP ---> SAR controller ---> CODE, UG, DEC, CAL, STROBE_EN, DONE
```

## Results

Every figure below is from the schematic (SPICE netlists with estimated wire loads, no layout yet), from
the sign-off run `signoff run signoff/ermtrimtia.toml` of this revision, worst over the corners
tt_1v80_27, ss_1v62_m40 and ff_1v98_105 and over ten fixed-seed mismatch samples where the row has them.
No figure comes from an extracted layout or from the model yet.

| Row | Limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_105 | Status |
|---|---|---|---|---|---|
| Offset after calibration, worst of 10 samples (mV) | <= 0.6 | 0.113 | 0.109 | 0.136 | met |
| Offset before calibration, worst of 10 samples (mV) | printed | 2.55 | 2.56 | 2.80 | stretch |
| Calibration time after reset release (us) | <= 20 | 9.75 | 9.75 | 9.75 | met |
| Supply current, dark, after calibration (uA) | <= 120 | 85.1 | | | met |
| Transimpedance over 0 to 15 uA (kOhm) | 39.4 to 40.6 at tt, 32 to 48 | 40.00 | 43.77 | 36.07 | met |
| Bandwidth with 2 pF (MHz) | >= 1 | 2.91 | 2.14 | 4.08 | met |
| Loop phase margin, worst of 0 to 15 uA (deg) | >= 55 | 75.6 | 83.2 | 56.1 | met |
| Op-amp gain loaded by the feedback network (dB) | >= 68 | 74.6 | 78.3 | 59.2 | missed at ff, pending |
| Deviation from the best-fit line (mV) | <= 0.6 | 0.002 | 0.001 | 0.027 | met |
| Unity-gain phase margin (deg) | >= 45 | 69.7 | 53.0 | 66.3 | met |
| Input-referred noise, 1 kHz to 1 MHz, .noise estimate (nA) | <= 1.5 | 1.13 | | | stretch, met |
| Trim range, smaller end (mV) | >= 12 | 15.4 | 15.2 | 16.4 | met |
| Largest trim step (mV) | <= 0.4 | 0.248 | 0.245 | 0.263 | met |
| Trim range over 10 mismatch samples (mV) | >= 12 | 13.7 | 13.4 | 14.9 | met |
| Largest trim step over 10 mismatch samples (mV) | <= 0.4 | 0.375 | 0.386 | 0.380 | met |
| Input SC saturation margin at 10 uA, 0.9 V (mV) | >= 0 | 44.2 | 44.4 | 45.2 | met |
| Tail SC saturation margin at 10 uA, 0.9 V (mV) | >= 0 | 49.2 | 58.7 | 37.6 | met |
| Input SC rout / gm ratio against one nfet_01v8 | printed | 8.19 / 1.03 | 9.03 / 1.02 | 7.44 / 1.04 | stretch |
| Tail SC rout ratio | printed | 10.9 | 14.5 | 7.50 | stretch |
| Model agreement, drift, controller bench, reset test and flow | | | | | not built, pending |

One channel run (reset, calibration and both plateaus, 26 us) takes about 37 s on one thread at
tt_1v80_27. The whole CI run, from a clean clone, took 11.4 minutes on 8 cores. `doc/datasheet.rst` is written
from the last run by `make datasheet`, and `doc/design_review.rst` keeps the review's cases with the runs
that cover them.

Rows still missed, and parts not built yet, are listed in `signoff/pending` with their reasons.

## Blocks

Each block is one SPICE subcircuit under `ip/`, written by hand except the unit arrays of trimdac and trimref,
which `scripts/unit_arrays.py` types out. The controller is SystemVerilog under `rtl/`.

| Block | File | Ports | Content |
|---|---|---|---|
| sc_nfet_in | ip/sc_nfet_in.spice | d g s b | one unit of the input pair's self-cascode |
| sc_nfet_tail | ip/sc_nfet_tail.spice | d g s b | one 5 uA unit of the bias mirror's self-cascode |
| opamp | ip/opamp.spice | vdd vss inp inn out ibias dec decb d1 d2 | Miller two-stage op-amp, IBIAS diode, Cc with Rz and its switch |
| dac_unit | ip/dac_unit.spice | d g vdd | one DAC or bias diode unit, two 1/20 um pfet_01v8_lvt in series |
| trimref | ip/trimref.spice | vdd vss vref ibias vbp | replica pair on a 40 mV slice of VREF, sets the DAC unit current |
| trimdac | ip/trimdac.spice | vdd vss code0..code6 dec d1 d2 vbp | 7-bit offset-binary PMOS steering DAC, fixed and half-step units |
| core | ip/core.spice | vdd vss inp inn out ibias vref dec decb code0..code6 | opamp, trimref and trimdac |
| feedback | ip/feedback.spice | out in vss | Rf (res_high_po, 40.0 kOhm at tt) with Cf (cap_mim_m3_1, 1.5 pF) |
| calsw | ip/calsw.spice | vdd vss in inn out vref vref_pd cal ug dec | S_in, S_pd, S_ref and the S_ug T switch, lvt transmission gates |
| latch | ip/latch.spice | vdd vss inp inn clk q | StrongARM latch and NAND SR latch |
| ermtrimtia | ip/ermtrimtia.spice | vdd vss in out vref ibias clk cmp code0..code6 ug dec cal strobe_en | the channel with the kit cells that drive the switches, DAC bits and strobe |
| sarctl | ip/sarctl.spice | vdd vss clk rst_n cmp code0..code6 ug dec cal strobe_en done | simulation view of the controller: sar_cal through d_cosim, bridges and kit buffers |
| sar_cal | rtl/sar_cal.sv | clk rst_n cmp code[6:0] ug dec cal strobe_en done | calibration controller |

Two ports differ from the block table of "ermtrimtia architecture" (section Blocks and ports). trimdac has vss, for its local inverters and the half-step unit's idle
path. calsw has vref_pd, the separate branch from the VREF pin that S_pd returns through.

## Running it

The project needs these tools on PATH: `signoff` (the sign-off command, installed on the machine; only a
last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means every failure is on the pending list),
ngspice 45 with XSPICE and its vlnggen script, Verilator, make and g++, and the SKY130 PDK under
`$PDK_ROOT`. Each command below builds what it needs on a fresh machine.

| Command | What it does |
|---|---|
| `make typ` | builds the controller's co-simulation library, then runs the channel at tt_1v80_27 |
| `make check` | the test command: builds, runs `signoff run` on `signoff/ermtrimtia.toml`, prints `signoff/pending` |
| `make corners` | the whole sign-off configuration, every corner and mismatch sample |
| `make gmid` | gm/ID tables of the four devices at the three corners into `build/gmid`, summary in `doc/gmid.rst` |
| `make review` | the design review's extra runs (`scripts/review_runs.sh`) |
| `make datasheet` | writes `doc/datasheet.rst` from the last sign-off run's values |

CI runs `.ci/run`, which installs what is missing and calls `make check`.
