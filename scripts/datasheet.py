#!/usr/bin/env python3
"""Writes doc/datasheet.rst and its plots from the last sign-off run and the model's offset record."""

import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np

CORNERS = ("tt_1v80_27", "ss_1v62_m40", "ff_1v98_105")
OFFSET_LIMIT_MV = 0.6

# command benches, by what they judge
COMMAND_TAGS = {
    "model": "model and extracted core",
    "model_feedback": "model, schematic feedback block",
    "drift": "model",
    "sar_bench": "RTL",
    "sar_reset": "RTL",
    "sar_flow": "routed",
    "trim": "extracted core",
}

PINS = [
    ("VDD", "supply", "1.62 V to 1.98 V"),
    ("VSS", "ground", ""),
    ("IN", "analog input", "photodiode anode, cathode at VDD"),
    ("OUT", "analog output", "1.0 V dark, falls 40 mV/uA, 1 pF load"),
    ("VREF", "analog input", "1.0 V reference, own branch for S_pd"),
    ("IBIAS", "analog input", "5 uA bias current into the channel"),
    ("CLK", "digital input", "1 MHz calibration clock"),
    ("RST_N", "digital input", "active low, calibration starts on release"),
    ("DONE", "digital output", "high once the code is held"),
    ("CODE[6:0]", "digital output", "trim code found by the calibration"),
]

CONDITIONS = [
    ("Supply voltage", "1.62", "1.80", "1.98", "V"),
    ("Junction temperature", "-40", "27", "105", "C"),
    ("Photocurrent", "0", "", "15", "uA"),
    ("Photodiode capacitance", "", "2", "", "pF"),
    ("VREF", "", "1.0", "", "V"),
    ("IBIAS", "", "5", "", "uA"),
    ("Clock", "", "1", "", "MHz"),
]


def limits(paths):
    rows = {}
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def worst(row, values):
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(values, key=lambda value: abs(value - middle))
    return max(values, key=abs)


def includes(deck, seen=None):
    """The deck and every project file that it includes, in order."""
    seen = seen if seen is not None else []
    if deck in seen or not deck.is_file():
        return seen
    seen.append(deck)
    for match in re.finditer(r"^\.include\s+\"?([^\"\s]+)", deck.read_text(errors="replace"), re.M | re.I):
        path = (deck.parent / match.group(1)).resolve()
        if not match.group(1).startswith("/"):
            includes(path, seen)
    return seen


def netlist_tag(config, bench):
    """extracted core where the bench places the drawn core, schematic otherwise."""
    if bench in COMMAND_TAGS:
        return COMMAND_TAGS[bench]
    decks = {entry["name"]: Path(entry["deck"]).resolve()
             for entry in tomllib.loads(Path(config).read_text()).get("bench", []) if "deck" in entry}
    if bench not in decks:
        sys.exit(f"datasheet: no deck or tag for bench {bench}")
    placed = re.compile(r"^x\S*\s.*\score\s*$", re.M | re.I)
    return "extracted core" if any(placed.search(path.read_text(errors="replace")) for path in includes(decks[bench])) else "schematic"


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) or "printed"


def grid(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return out + [rule, ""]


def columns(path, count):
    """Numbers of a wrdata file, at least count columns, or an error naming the file."""
    if not path.is_file():
        sys.exit(f"datasheet: {path} is missing; the bench did not write it")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        sys.exit(f"datasheet: {path} does not read as numbers ({error})")
    if data.shape[0] < 2 or data.shape[1] < count or not np.all(np.isfinite(data)):
        sys.exit(f"datasheet: {path} holds {data.shape[0]} rows of {data.shape[1]} columns, expected {count}")
    return data


def offsets(path):
    if not path.is_file():
        sys.exit(f"datasheet: {path} is missing; run make model SEEDS=1000 first")
    values = []
    with path.open() as stream:
        for record in csv.DictReader(stream):
            try:
                values.append(float(record["offset_mv"]))
            except (KeyError, TypeError, ValueError):
                sys.exit(f"datasheet: {path} has a record without a numeric offset_mv")
    if len(values) < 2:
        sys.exit(f"datasheet: {path} holds {len(values)} offsets")
    return np.array(values)


def plots(runs, model, model_run, folder, run_name):
    """The datasheet's curves, one PNG each. Returns (file, caption) pairs."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    made = []
    source = f"extracted core, nominal runs of {run_name}"

    def save(figure, name, caption):
        figure.tight_layout()
        figure.savefig(folder / name, dpi=80)
        plt.close(figure)
        made.append((name, caption))

    # TRANSFER CURVE
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for corner in CORNERS:
        data = columns(runs / "tia_dc" / corner / "tia_dc_transfer.txt", 2)
        axis.plot(data[:, 0], data[:, 1], label=corner)
    axis.set(xlabel="Photocurrent (uA)", ylabel="OUT (V)", title="Transfer curve")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "transfer.png", f"OUT against photocurrent after calibration ({source}, tia_dc)")

    # TRANSIMPEDANCE RESPONSE
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for corner in CORNERS:
        data = columns(runs / "tia_ac" / corner / "tia_ac_response_0", 2)
        axis.semilogx(data[:, 0], 20 * np.log10(data[:, 1] / 1e3), label=corner)
    axis.set(xlabel="Frequency (Hz)", ylabel="Transimpedance (dB kOhm)", title="Transimpedance, 2 pF photodiode, dark")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "response.png", f"Transimpedance response with the 2 pF photodiode, no photocurrent ({source}, tia_ac)")

    # LOOP GAIN
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5, 4.6), sharex=True)
    for corner in CORNERS:
        data = columns(runs / "tia_loop" / corner / "tia_loop_gain_15e-6", 4)
        gain.semilogx(data[:, 0], data[:, 1], label=corner)
        phase.semilogx(data[:, 2], data[:, 3], label=corner)
    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set(ylabel="Loop gain (dB)", title="Loop gain at 15 uA")
    phase.set(xlabel="Frequency (Hz)", ylabel="Phase (deg)")
    for axis in (gain, phase):
        axis.grid(True, which="both", alpha=0.3)
    gain.legend(fontsize=8)
    save(figure, "loop.png", f"Loop gain and phase of the transimpedance loop at 15 uA ({source}, tia_loop)")

    # TRIM TRANSFER
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for corner in CORNERS:
        data = columns(runs / "trim" / corner / "trim_transfer.txt", 2)
        axis.plot(data[:, 0], 1e3 * (data[:, 1] - data[64, 1]), label=corner)
    axis.set(xlabel="Code", ylabel="Offset from code 64 (mV)", title="Trim transfer")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "trim.png", f"Input-referred offset over the 128 codes, relative to code 64 ({source}, trim)")

    # CALIBRATED OFFSET FROM THE MODEL
    values = offsets(model)
    figure, axis = plt.subplots(figsize=(5, 3.4))
    axis.hist(values, bins=40)
    for edge in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        axis.axvline(edge, color="red", linewidth=0.8)
    axis.set(xlabel="Offset after calibration (mV)", ylabel="Seeds", title=f"Calibrated offset, {len(values)} seeds")
    axis.grid(True, alpha=0.3)
    save(figure, "offset_histogram.png", f"Offset after calibration over {len(values)} seeds (model, {model_run})")
    return made


def crossing_supply(path):
    """The largest supply current of the crossing run, with its corner, or a plain note that the run
    was not found."""
    if not path.is_file():
        return [f"The crossing run was not found ({path}), so the supply current at the crossing corners is",
                "not given here. ``make crossings`` makes it.", ""]
    currents = []
    with path.open() as stream:
        for record in csv.DictReader(stream):
            if record["row"] == "supply_current":
                currents.append((float(record["value"]), record["where"].split()[0].rstrip(",")))
    if not currents:
        sys.exit(f"datasheet: {path} holds no supply current")
    value, corner = max(currents)
    return [f"Over the {len(currents)} crossing corners of ``make crossings`` (extracted core, nominal sample) the",
            f"supply current after calibration is at most {value:.1f} uA, at {corner}.", ""]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", default="build/signoff/ermtrimtia/spec/values.csv")
    parser.add_argument("--limits", nargs="+", default=["signoff/ermtrimtia.limits.toml", "signoff/ermtrimtia.toml"])
    parser.add_argument("--out", default="doc/datasheet.rst")
    parser.add_argument("--run", default="signoff run signoff/ermtrimtia.toml")
    parser.add_argument("--runs", type=Path, default=Path("build/signoff/ermtrimtia/spec"), help="the sign-off run's bench folders")
    parser.add_argument("--model", type=Path, default=Path("build/model/offsets.csv"), help="the model's offsets, one per seed")
    parser.add_argument("--model-run", default="make model CORNER=ss_1v62_m40 IIN=7.5e-6 SEEDS=1000")
    parser.add_argument("--plots", type=Path, default=Path("doc/datasheet"))
    parser.add_argument("--crossings", type=Path, default=Path("build/crossings/spec/values.csv"),
                        help="values of the crossing run, for the supply current over the crossing corners")
    args = parser.parse_args()

    values_path = Path(args.values)
    if not values_path.is_file():
        sys.exit(f"datasheet: {values_path} is missing; run the sign-off configuration first")
    rows = limits(args.limits)
    found = defaultdict(lambda: defaultdict(list))
    with values_path.open() as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].split()[0].rstrip(",")
            found[record["row"]][corner].append(float(record["value"]))
    if not found:
        sys.exit(f"datasheet: {values_path} holds no values")

    width = (28, 20, 12, 12, 12, 6, 25)
    rule = "  ".join("=" * size for size in width)
    heading = ("Row", "Limit", *CORNERS, "Unit", "Netlist")
    lines = [
        ".. Generated by scripts/datasheet.py from the sign-off run's values; do not edit by hand.",
        "",
        "ermtrimtia datasheet",
        "====================",
        "",
        "ermtrimtia is a self-calibrating transimpedance channel for a laser driver's monitor photodiode, on",
        "SKY130. It trims its op-amp's offset once after reset with a 7-bit DAC and then holds the code.",
        "",
        "Pins",
        "----",
        "",
        *grid(("Pin", "Kind", "Use"), PINS),
        "Operating conditions",
        "--------------------",
        "",
        *grid(("Condition", "Min", "Typ", "Max", "Unit"), CONDITIONS),
        "Figures",
        "-------",
        "",
        f"Figures from ``{args.run}``. Each corner gives the worst value over its runs, and over the ten",
        "mismatch samples where the row has them. A dash means the row does not run at that corner.",
        "",
        rule,
        "  ".join(text.ljust(size) for text, size in zip(heading, width)).rstrip(),
        rule,
    ]
    for name, row in rows.items():
        if name not in found:
            cells = [name, bound(row), "no value", "", "", row.get("unit", ""), ""]
        else:
            cells = [name, bound(row)]
            for corner in CORNERS:
                numbers = found[name].get(corner)
                cells.append(f"{worst(row, numbers):.4g}" if numbers else "-")
            cells += [row.get("unit", ""), netlist_tag(args.limits[-1], row["figure"].split(".")[0])]
        lines.append("  ".join(str(text).ljust(size) for text, size in zip(cells, width)).rstrip())
    lines += [rule, ""]
    lines += crossing_supply(args.crossings)
    lines += ["Curves", "------", ""]
    for name, caption in plots(args.runs, args.model, args.model_run, args.plots, args.run):
        lines += [f".. figure:: {args.plots.name}/{name}", "", f"   {caption}.", ""]
    Path(args.out).write_text("\n".join(lines))


if __name__ == "__main__":
    main()
