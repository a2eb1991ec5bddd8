#!/usr/bin/env python3
import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run_records import RecordError, figure, seed_of  # noqa: E402

# the specification's headline limit and the project's floor row
OFFSET_MAX_MV = 0.6
FLOOR_MAX_MV = 0.15

FIGURES = ("code", "offset_signed_mv", "decision_errors", "decision_errors_static", "decision_errors_opamp",
           "static_margin_mv", "latch_band_uv", "near_ties")
DECISIONS = 7
DECISION_LINE = re.compile(r"^decision (\d+): code (\d+), static residual (\S+) mV, OUT - VREF (\S+) mV, CMP (\S+)\s*$",
                           re.M)


def read_decisions(text, where):
    """The seven decisions' static residuals (mV) and registered CMP, as the bench printed them."""
    found = DECISION_LINE.findall(text)
    if [int(number) for number, *_ in found] != list(range(1, DECISIONS + 1)):
        raise RecordError(f"{where}: the decision lines are not decisions 1 to {DECISIONS}")
    decisions = []
    for number, _, residual, _, cmp in found:
        try:
            residual, cmp = float(residual), float(cmp)
        except ValueError:
            raise RecordError(f"{where}: decision {number} has an unreadable figure") from None
        if not math.isfinite(residual) or cmp not in (0.0, 1.0):
            raise RecordError(f"{where}: decision {number} reads residual {residual}, CMP {cmp}")
        decisions.append((residual, cmp == 1.0))
    return decisions


def wrong_residuals_uv(record):
    """The static residual of each decision that went against it, in uV."""
    return [1000 * residual for residual, high in record["decisions"] if high != (residual > 0)]


def read_corner(folder, corner, samples):
    """One record a sample run of the channel at one corner, in seed order."""
    runs = sorted((folder / "spec" / "channel").glob(f"{corner}_sample_*"))
    if len(runs) != samples:
        raise RecordError(f"{corner}: {len(runs)} sample runs in {folder}, expected {samples}")
    records = []
    for run in runs:
        log, deck = run / "run.log", run / "run.sp"
        if not log.is_file() or not deck.is_file():
            raise RecordError(f"{run}: run.log or run.sp missing")
        text = log.read_text(errors="replace")
        record = {name: figure(text, name, log) for name in FIGURES}
        record["decisions"] = read_decisions(text, log)
        if len(wrong_residuals_uv(record)) != record["decision_errors_static"]:
            raise RecordError(f"{log}: the decision lines hold {len(wrong_residuals_uv(record))} wrong decisions, "
                              f"decision_errors_static {record['decision_errors_static']:g}")
        record["seed"] = seed_of(deck.read_text(errors="replace"), deck)
        records.append(record)
    return sorted(records, key=lambda record: record["seed"])


def read_model(path):
    """The model's calibrated offsets in mV, one a seed, from the model report's CSV."""
    if not path.is_file():
        raise RecordError(f"{path} is missing; the model's seed run did not write it")
    values = []
    with path.open() as stream:
        for row in csv.DictReader(stream):
            try:
                value = float(row["offset_mv"])
            except (KeyError, TypeError, ValueError):
                raise RecordError(f"{path}: a row without a readable offset_mv") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}: offset_mv is {value}")
            values.append(value)
    if len(values) < 2:
        raise RecordError(f"{path}: fewer than two offsets")
    return values


def spread(values):
    """Mean, sigma, worst magnitude and |mean| + 3 sigma of signed offsets."""
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, max(values, key=abs), abs(mean) + 3 * sigma


def plural(count, word):
    return word if count == 1 else word + "s"


def misses(records):
    """Seeds beyond the floor or with a wrong decision, each with its reason."""
    found = []
    for record in records:
        reasons = []
        if abs(record["offset_signed_mv"]) > OFFSET_MAX_MV:
            reasons.append(f"offset beyond {OFFSET_MAX_MV} mV")
        elif abs(record["offset_signed_mv"]) > FLOOR_MAX_MV:
            reasons.append(f"offset beyond the {FLOOR_MAX_MV} mV floor")
        if record["decision_errors_static"] > 0:
            reasons.append(f"{record['decision_errors_static']:g} wrong {plural(record['decision_errors_static'], 'decision')} "
                           "against the static residual")
        if record["decision_errors"] > 0:
            reasons.append(f"{record['decision_errors']:g} latch {plural(record['decision_errors'], 'decision')} against OUT "
                           "at the strobe")
        if record["decision_errors_opamp"] > 0:
            reasons.append(f"{record['decision_errors_opamp']:g} op-amp {plural(record['decision_errors_opamp'], 'misread')} "
                           "(OUT at the strobe against the static residual)")
        wrong = wrong_residuals_uv(record)
        if wrong:
            inside = sum(1 for value in wrong if abs(value) < record["latch_band_uv"])
            reasons.append("wrong at a static residual of " + ", ".join(f"{value:+.1f}" for value in wrong) +
                           f" uV, {inside} of {len(wrong)} inside the latch band of {record['latch_band_uv']:.1f} uV")
        if reasons:
            found.append((record["seed"], ", ".join(reasons)))
    return found


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def histogram(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    edges = [x / 100 for x in range(-30, 31, 2)]
    for corner, records in results.items():
        axes.hist([record["offset_signed_mv"] for record in records], bins=edges, histtype="step",
                  linewidth=1.5, label=corner)
    for limit in (-FLOOR_MAX_MV, FLOOR_MAX_MV):
        axes.axvline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("calibrated offset (mV)")
    axes.set_ylabel("seeds")
    axes.set_title("Calibrated offset over mismatch seeds, extracted core", fontsize=10)
    axes.legend(fontsize=8)
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)


def counts(samples, corners):
    """Seeds a corner, from one count for every corner or a CORNER=COUNT list."""
    if isinstance(samples, int):
        return {corner: samples for corner in corners}
    if set(samples) != set(corners):
        raise RecordError(f"seed counts are given for {', '.join(sorted(samples))}, not for {', '.join(corners)}")
    return dict(samples)


def parse_counts(text):
    if text.isdigit():
        return int(text)
    found = {}
    for item in text.split(","):
        corner, _, count = item.partition("=")
        if not count.isdigit():
            raise RecordError(f"--samples {text!r} is neither a count nor CORNER=COUNT items")
        found[corner] = int(count)
    return found


def record(folder, corners, samples, seed, command, model=None, note="", not_run=None):
    samples = counts(samples, corners)
    results = {corner: read_corner(folder / corner, corner, samples[corner]) for corner in corners}
    if len(set(samples.values())) == 1:
        seeds_text = f"with {samples[corners[0]]} fixed mismatch seeds at each corner below"
    else:
        seeds_text = "with " + " and ".join(f"{samples[corner]} fixed mismatch seeds at {corner}" for corner in corners)
    model = model or {}
    not_run = not_run or {}
    missing = [corner for corner in corners if corner not in model and corner not in not_run]
    if missing:
        raise RecordError(f"no model offsets for {', '.join(missing)}")
    models = {corner: read_model(model[corner]) for corner in corners if corner not in not_run}

    lines = [
        ".. Generated by scripts/offset_seeds.py from the channel bench's run logs and the model's",
        "   seed record; do not edit by hand.",
        "",
        "Calibrated offset over mismatch seeds",
        "=====================================",
        "",
        f"The whole channel ran on the extracted core, through reset and calibration by the controller,",
        f"{seeds_text}. Each corner's run is:",
        "",
        f"``{command}``",
        "",
        "The offset is V(IN) - V(VREF) on the dark plateau after calibration. A wrong decision is",
        "counted three ways: the latch's output against the sign of OUT - VREF at the strobe",
        "(decision_errors), each registered decision against the static residual at that trial",
        "(decision_errors_static), and OUT - VREF at the strobe against the static residual, the",
        "op-amp's own misread (decision_errors_opamp). The residual of each wrong decision is read from",
        "the bench's decision lines and set against that seed's latch band. The model's spread comes",
        "from its own search over its seed count, with parameters from block runs at the same corner.",
        "",
        "Summary",
        "-------",
        "",
    ]
    rows = []
    for corner in corners:
        signed = [record["offset_signed_mv"] for record in results[corner]]
        mean, sigma, worst, three = spread(signed)
        wrong = sum(1 for record in results[corner] if record["decision_errors_static"] > 0)
        latch = sum(1 for record in results[corner] if record["decision_errors"] > 0)
        opamp = sum(1 for record in results[corner] if record["decision_errors_opamp"] > 0)
        ties = sum(1 for record in results[corner] if record["near_ties"] > 0)
        outside = sum(1 for record in results[corner]
                      if any(abs(value) >= record["latch_band_uv"] for value in wrong_residuals_uv(record)))
        beyond = sum(1 for value in signed if abs(value) > FLOOR_MAX_MV)
        rows.append((corner, "channel, extracted", len(signed), f"{mean:+.4f}", f"{sigma:.4f}", f"{worst:+.4f}",
                     f"{three:.4f}", beyond, wrong, outside, latch, opamp, ties))
        if corner in not_run:
            rows.append((corner, "model", "not run", "", "", "", "", "", "", "", "", "", ""))
            continue
        model_mean, model_sigma, model_worst, model_three = spread(models[corner])
        model_beyond = sum(1 for value in models[corner] if abs(value) > FLOOR_MAX_MV)
        rows.append((corner, "model", len(models[corner]), f"{model_mean:+.4f}", f"{model_sigma:.4f}",
                     f"{model_worst:+.4f}", f"{model_three:.4f}", model_beyond, "", "", "", "", ""))
    lines += table(("Corner", "Source", "Seeds", "Mean", "Sigma", "Worst", "abs(mean) + 3 sigma",
                    f"Beyond {FLOOR_MAX_MV}", "Wrong decisions", "Wrong outside band", "Latch errors",
                    "Op-amp misreads", "Near ties"), rows)
    lines += ["Offsets are in mV. The decision columns count seeds: with a decision against the static residual,",
              "with such a decision at a residual outside the latch band (the latch's 10 mV offset limit over",
              "the op-amp's gain at the strobe, printed by the bench for each seed), with the latch against OUT",
              "at the strobe, with OUT at the strobe against the static residual, and with a decision inside",
              "the band whichever way it went.", ""]
    lines += [f"The model's seeds were not run at {corner}: {reason}." for corner, reason in not_run.items()]
    lines += [""] if not_run else []
    lines += [".. image:: offset_seeds.png", "   :alt: histogram of the calibrated offset, extracted core", ""]

    lines += ["Misses", "------", ""]
    listed = [(corner, seed, reason) for corner in corners for seed, reason in misses(results[corner])]
    lines += [f"- {corner}, seed {seed}: {reason}" for corner, seed, reason in listed] or ["None."]
    lines.append("")
    if note:
        lines += [note, ""]

    for corner in corners:
        lines += [f"Seeds at {corner}", "-" * (len(corner) + 9), ""]
        lines += table(("Seed", "Code", "Offset (mV)", "decision_errors", "decision_errors_static",
                        "decision_errors_opamp", "Smallest residual (uV)", "Latch band (uV)", "near_ties"),
                       [(record["seed"], f"{record['code']:.0f}", f"{record['offset_signed_mv']:+.4f}",
                         f"{record['decision_errors']:.0f}", f"{record['decision_errors_static']:.0f}",
                         f"{record['decision_errors_opamp']:.0f}", f"{1000 * record['static_margin_mv']:.1f}",
                         f"{record['latch_band_uv']:.1f}", f"{record['near_ties']:.0f}")
                        for record in results[corner]])
    return "\n".join(lines), results, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summarise the channel's mismatch seeds into a record.")
    parser.add_argument("--runs", type=Path, default=Path("build/offset_seeds"))
    parser.add_argument("--corners", default="ff_1v98_105,tt_1v80_27")
    parser.add_argument("--samples", default="100", help="seeds a corner, or CORNER=COUNT items with commas")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--command", required=True, help="the command that made one corner's run")
    parser.add_argument("--model", action="append", default=[], metavar="CORNER=CSV",
                        help="the model's offsets at a corner")
    parser.add_argument("--model-not-run", action="append", default=[], metavar="CORNER=REASON",
                        help="a corner whose model seeds were not run, and why")
    parser.add_argument("--note", default="")
    parser.add_argument("--out", type=Path, default=Path("doc/offset_seeds.rst"))
    parser.add_argument("--plot", type=Path, default=Path("doc/offset_seeds.png"))
    args = parser.parse_args(argv)
    try:
        model = {}
        for item in args.model:
            corner, _, path = item.partition("=")
            if not path:
                raise RecordError(f"--model {item!r} is not CORNER=CSV")
            model[corner] = Path(path)
        not_run = {}
        for item in args.model_not_run:
            corner, _, reason = item.partition("=")
            if not reason:
                raise RecordError(f"--model-not-run {item!r} is not CORNER=REASON")
            not_run[corner] = reason
        text, results, rows = record(args.runs, args.corners.split(","), parse_counts(args.samples), args.seed, args.command,
                                     model, args.note, not_run)
    except RecordError as error:
        print(f"offset_seeds: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    histogram(results, args.plot)
    for row in rows:
        print(f"{row[0]} {row[1]}: mean {row[3]} sigma {row[4]} worst {row[5]} abs(mean)+3 sigma {row[6]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
