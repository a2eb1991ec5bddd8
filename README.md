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

RESULTS_TABLE

Rows still missed, and parts not built yet, are listed in `signoff/pending` with their reasons.

## Blocks

Each block is one hand-written SPICE subcircuit under `ip/`. The controller is SystemVerilog under `rtl/`.

| Block | File | Ports | Content |
|---|---|---|---|
| sc_nfet_in | ip/sc_nfet_in.spice | d g s b | one unit of the input pair's self-cascode |
| sc_nfet_tail | ip/sc_nfet_tail.spice | d g s b | one 5 uA unit of the bias mirror's self-cascode |
| opamp | ip/opamp.spice | vdd vss inp inn out ibias dec decb d1 d2 | Miller two-stage op-amp, IBIAS diode, Cc with Rz and its switch |
| trimref | ip/trimref.spice | vdd vss vref ibias vbp | replica pair on a 27 mV slice of VREF, sets the DAC unit current |
| trimdac | ip/trimdac.spice | vdd vss code0..code6 dec d1 d2 vbp | 7-bit offset-binary PMOS steering DAC, fixed and half-step units |
| core | ip/core.spice | vdd vss inp inn out ibias vref dec decb code0..code6 | opamp, trimref and trimdac |
| feedback | ip/feedback.spice | out in vss | Rf (res_high_po, 40.0 kOhm at tt) with Cf (cap_mim_m3_1, 1.5 pF) |
| calsw | ip/calsw.spice | vdd vss in inn out vref vref_pd cal ug dec | S_in, S_pd, S_ref and the S_ug T switch, lvt transmission gates |
| latch | ip/latch.spice | vdd vss inp inn clk q | StrongARM latch and NAND SR latch |
| ermtrimtia | ip/ermtrimtia.spice | vdd vss in out vref ibias clk cmp code0..code6 ug dec cal strobe_en | the channel with the kit cells that drive the switches, DAC bits and strobe |
| sarctl | ip/sarctl.spice | vdd vss clk rst_n cmp code0..code6 ug dec cal strobe_en done | simulation view of the controller: sar_cal through d_cosim, bridges and kit buffers |
| sar_cal | rtl/sar_cal.sv | clk rst_n cmp code[6:0] ug dec cal strobe_en done | calibration controller |

Two ports differ from the plan. trimdac has vss, for its local inverters and the half-step unit's idle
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

CI runs `.ci/run`, which installs what is missing and calls `make check`.
