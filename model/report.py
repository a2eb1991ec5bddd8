import argparse
import json
import sys
from pathlib import Path

import numpy as np
from scipy.stats import norm

from . import channel, measure

LIMIT_MV = 0.6

LABELS = {
    "code": ("Code found by the model's search", ""),
    "ideal_code": ("Code with no decision error", ""),
    "untrimmed_mv": ("Offset at the reset code", "mV"),
    "step_mv": ("Mean trim step", "mV"),
    "dnl_worst_lsb": ("Largest step error", "LSB"),
    "half_step_mv": ("Half-step unit, input-referred", "mV"),
    "decide_gain": ("Gain at the strobe", "V/V"),
    "decide_threshold_mv": ("Offset at which OUT crosses VREF at the strobe", "mV"),
    "latch_level_mv": ("Latch threshold, OUT - VREF", "mV"),
    "shift_mv": ("Threshold shift of the decisions", "mV"),
    "residual_mv": ("Offset left by the search", "mV"),
    "rf_kohm": ("Feedback resistance at 7.5 uA", "kOhm"),
    "gain_db": ("Op-amp gain loaded by the feedback network", "dB"),
    "out_model_v": ("OUT from the model", "V"),
    "out_model_plateau_v": ("OUT from the model at 7.5 uA", "V"),
    "out_channel_v": ("OUT of the channel at its 7.5 uA plateau", "V"),
    "channel_code": ("Code found by the channel's controller", ""),
    "channel_offset_mv": ("Channel offset after calibration, dark", "mV"),
    "error_mv": ("Model less channel at 7.5 uA, magnitude", "mV"),
    "noise_na": ("Input-referred noise, 1 kHz to 1 MHz", "nA"),
    "noise_rf_na": ("Rf's own thermal noise over the band", "nA"),
    "noise_spice_na": (".noise's own integral, for comparison", "nA"),
}


def records(folder):
    paths = sorted(Path(folder).rglob("model.json"))
    if not paths:
        raise ValueError(f"no model.json under {folder}")
    return [json.loads(path.read_text()) for path in paths]


def point(folder):
    # a sample run holds the nominal run as well, the only one without a seed
    found = [record for record in records(folder) if not record.get("seed")]
    if len(found) != 1:
        raise ValueError(f"expected one nominal run under {folder}, found {len(found)}")
    record = found[0]
    print(f"Error and noise model at {record['corner']}, {1e6 * record['current']:g} uA")
    print("Model figures, except the channel's OUT, code and offset, which its own deck gives on the extracted core")
    for name, (label, unit) in LABELS.items():
        value = record["figures"][name]
        print(f"  {label:<46} {value:>12.6g} {unit}")
    cpu = record.get("cpu_s")
    if cpu:
        print("CPU seconds: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu.items())
              + f", total {sum(cpu.values()):.1f}")


def spreads(found):
    def pair(values):
        values = np.asarray(values, dtype=float)
        return values.mean(axis=0), values.std(axis=0, ddof=1)

    result = {}
    for name in channel.SCALARS:
        result[name] = np.array(pair([record[name] for record in found]))
    for name in ("upper_weights", "lower_weights"):
        mean, sigma = pair([record[name] for record in found])
        result[name] = np.column_stack((mean, sigma))
    return result


def seeds(folder, count, samples, corner, command, out, offsets=None):
    # the nominal run, which has no mismatch, is left out of the spread
    found = [record for record in records(folder) if record.get("seed")]
    if len(found) != samples:
        raise ValueError(f"expected {samples} block samples under {folder}, found {len(found)}")
    corners = {record["corner"] for record in found}
    if corners != {corner}:
        raise ValueError(f"runs are at {', '.join(sorted(corners))}, not {corner}")
    spread = spreads(found)
    codes, residuals = channel.monte_carlo(spread, count, seed=1)
    magnitude = 1e3 * np.abs(residuals)
    passing = np.count_nonzero(magnitude <= LIMIT_MV)
    mean, sigma = measure.mean_and_sigma(residuals)
    outside = norm.sf(LIMIT_MV * 1e-3, mean, sigma) + norm.cdf(-LIMIT_MV * 1e-3, mean, sigma)

    # the channel's own calibrated offsets over the same samples, beside the model's spread
    sampled = np.array([record["figures"]["channel_offset_mv"] for record in found])
    sampled_mean, sampled_sigma = measure.mean_and_sigma(sampled)
    sampled_codes = np.array([record["figures"]["channel_code"] for record in found])

    rows = [
        ("Mean of the calibrated offset (mV)", f"{1e3 * mean:+.4f}", f"{sampled_mean:+.4f}"),
        ("Sigma of the calibrated offset (mV)", f"{1e3 * sigma:.4f}", f"{sampled_sigma:.4f}"),
        ("Worst magnitude (mV)", f"{magnitude.max():.4f}", f"{np.abs(sampled).max():.4f}"),
        (f"Within {LIMIT_MV} mV", f"{passing} of {count} ({100 * passing / count:.1f} %)",
         f"{np.count_nonzero(np.abs(sampled) <= LIMIT_MV)} of {samples}"),
        ("Codes found", f"{codes.min()} to {codes.max()}", f"{sampled_codes.min():.0f} to {sampled_codes.max():.0f}"),
        ("Share outside the limit from a normal fit", f"{outside:.2e}", ""),
    ]
    inputs = [
        ("Offset at code 64", spread["reset_offset"]),
        ("Major carry step (63 to 64)", spread["carry_step"]),
        ("Half-step unit", spread["half_step"]),
        ("Threshold shift of the decisions", spread["shift"]),
    ] + [(f"Bit {bit} weight, from 64", spread["upper_weights"][bit]) for bit in range(channel.BITS - 1)]
    title = f"Calibrated offset over {count} model seeds at {corner}"
    lines = [
        title,
        "=" * len(title),
        "",
        f"This record is generated by ``{command}`` (model/report.py). The model column comes from the",
        "model's Monte Carlo, which draws each parameter below independently and normally, with the mean",
        f"and sigma measured over {samples} fixed-seed mismatch samples of the model bench's block runs at",
        f"{corner} (extracted core, schematic feedback network, switches and latch). The channel column",
        "comes from the channel bench's own deck, calibrated by its controller, which the model bench runs",
        "in each of those samples (extracted core). A seed draws mismatch in element order, so every deck",
        "of one sample is another part, and the two columns are compared as distributions only.",
        "Correlations between the parameters are not carried, and the spread of the sigma itself over so",
        "few samples is not included.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        f"     - Model, {count} seeds",
        f"     - Channel, {samples} samples",
    ]
    for label, modelled, measured in rows:
        lines += [f"   * - {label}", f"     - {modelled}", f"     - {measured}"]
    lines += ["", "The parameters, input-referred:", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Parameter", "     - Mean (mV)", "     - Sigma (mV)"]
    for label, (parameter_mean, parameter_sigma) in inputs:
        lines += [f"   * - {label}", f"     - {1e3 * parameter_mean:.4f}", f"     - {1e3 * parameter_sigma:.4f}"]
    lines.append("")
    Path(out).write_text("\n".join(lines))
    if offsets:
        Path(offsets).parent.mkdir(parents=True, exist_ok=True)
        table = ["seed,code,offset_mv"] + [f"{index + 1},{code},{1e3 * residual:.6f}"
                                            for index, (code, residual) in enumerate(zip(codes, residuals))]
        Path(offsets).write_text("\n".join(table) + "\n")
    print(f"{'':<44} {'model':>22} {'channel':>12}")
    print("\n".join(f"{label:<44} {modelled:>22} {measured:>12}" for label, modelled, measured in rows))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.report")
    parser.add_argument("kind", choices=["point", "seeds"])
    parser.add_argument("--runs", required=True)
    parser.add_argument("--seeds", type=int)
    parser.add_argument("--samples", type=int)
    parser.add_argument("--corner")
    parser.add_argument("--command")
    parser.add_argument("--out")
    parser.add_argument("--offsets", help="a CSV of every seed's code and calibrated offset, for the datasheet")
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "point":
            point(arguments.runs)
        else:
            if None in (arguments.seeds, arguments.samples, arguments.corner, arguments.command, arguments.out):
                raise ValueError("seeds needs --seeds, --samples, --corner, --command and --out")
            seeds(arguments.runs, arguments.seeds, arguments.samples, arguments.corner, arguments.command,
                  arguments.out, arguments.offsets)
    except (ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"model.report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
