#!/usr/bin/env python3

import argparse
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# CORNERS
CORNERS = {
    "tt_1v80_27": ("tt", 27.0),
    "ss_1v62_m40": ("ss", -40.0),
    "ff_1v98_105": ("ff", 105.0),
}

# DEVICES
DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
}
LENGTHS = (0.15, 0.5, 1.0, 2.0, 4.0)
SHORTEST = {"pfet_01v8_lvt": 0.35}  # the kit has no shorter pfet_01v8_lvt
WIDTH = 5.0
VDS = 0.9
VGS_MAX = 1.8
VGS_STEP = 0.005
QUANTITIES = ("id", "gm", "gds", "vdsat", "vth", "cgg")
SUMMARY_GMID = (10.0, 15.0, 20.0)
SUMMARY_CORNER = "tt_1v80_27"
SUMMARY_LENGTH = 1.0
MAX_JOBS = 2

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class SweepError(RuntimeError):
    pass


def lengths_for(device):
    shortest = SHORTEST.get(device, min(LENGTHS))
    return sorted({max(length, shortest) for length in LENGTHS})


def instance_name(device, length):
    return f"x{device}_{int(round(length * 1000))}"


def probe(device, length, quantity):
    return f"@m.{instance_name(device, length)}.msky130_fd_pr__{device}[{quantity}]"


def deck_text(corner, library, data_file):
    process, temp = CORNERS[corner]
    lines = [
        f"gm/ID sweep at {corner}",
        f".lib {library} {process}",
        f".temp {temp}",
        "Vgn gn 0 0",
        f"Vdn dn 0 {VDS}",
        "Egp gp 0 gn 0 -1",
        "Edp dp 0 dn 0 -1",
    ]
    probes = []
    for device, polarity in DEVICES.items():
        for length in lengths_for(device):
            ad = WIDTH * 0.29
            pd = 2 * (WIDTH + 0.29)
            lines.append(
                f"{instance_name(device, length)} d{polarity} g{polarity} 0 0 sky130_fd_pr__{device} "
                f"w={WIDTH} l={length} nf=1 ad={ad:.4g} as={ad:.4g} pd={pd:.4g} ps={pd:.4g}"
            )
            probes += [probe(device, length, quantity) for quantity in QUANTITIES]

    # The pfets take mirrored gate and drain voltages from the same sweep
    lines += [
        ".control",
        "save " + " ".join(probes),
        f"dc Vgn 0 {VGS_MAX} {VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", probes


def run_corner(corner, library, work):
    folder = work / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    data_file = folder / "sweep.txt"
    if data_file.exists():
        data_file.unlink()
    text, probes = deck_text(corner, library, data_file.name)
    (folder / "sweep.sp").write_text(text)

    result = subprocess.run(
        ["ngspice", "-b", "sweep.sp"],
        cwd=folder,
        capture_output=True,
        text=True,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SweepError(f"{corner}: ngspice exited with {result.returncode}, see {folder / 'sweep.log'}")
    for line in (result.stdout + result.stderr).splitlines():
        if line.lower().startswith("error") or "could not find a valid modelname" in line:
            raise SweepError(f"{corner}: {line.strip()}")
    if not data_file.exists() or data_file.stat().st_size == 0:
        raise SweepError(f"{corner}: ngspice wrote no data, see {folder / 'sweep.log'}")

    table = np.loadtxt(data_file, skiprows=1, ndmin=2)
    expected = int(round(VGS_MAX / VGS_STEP)) + 1
    if table.shape != (expected, len(probes) + 1) or not np.all(np.isfinite(table)):
        raise SweepError(f"{corner}: sweep data has shape {table.shape}, expected ({expected}, {len(probes) + 1})")
    columns = {name: table[:, index + 1] for index, name in enumerate(probes)}
    return table[:, 0], columns


def device_table(vgs, columns, device, length):
    column = {quantity: np.abs(columns[probe(device, length, quantity)]) for quantity in QUANTITIES}
    current = column["id"]
    if np.max(current) <= 0:
        raise SweepError(f"{device} l={length}: no drain current")
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = column["gm"] / current
        gds_id = column["gds"] / current
        ft = column["gm"] / (2 * math.pi * column["cgg"])

    # Keep the monotonic branch above the gm/ID peak, where leakage no longer sets the current
    start = int(np.nanargmax(np.where(current > 1e-12, gm_id, np.nan)))
    keep = slice(start, None)
    return {
        "vgs": vgs[keep],
        "id_w": current[keep] / WIDTH,
        "gm_id": gm_id[keep],
        "gds_id": gds_id[keep],
        "vdsat": column["vdsat"][keep],
        "vth": column["vth"][keep],
        "ft": ft[keep],
    }


def write_csv(path, table, length):
    header = "l_um,vgs_v,id_w_a_per_um,gm_id_per_v,gds_id_per_v,vdsat_v,vth_v,ft_hz"
    rows = np.column_stack([
        np.full_like(table["vgs"], length),
        table["vgs"],
        table["id_w"],
        table["gm_id"],
        table["gds_id"],
        table["vdsat"],
        table["vth"],
        table["ft"],
    ])
    with open(path, "a") as handle:
        if handle.tell() == 0:
            handle.write(header + "\n")
        np.savetxt(handle, rows, delimiter=",", fmt="%.6g")


def at_gmid(table, target):
    gm_id = table["gm_id"]
    if not gm_id.min() <= target <= gm_id.max():
        return None
    order = np.argsort(gm_id)
    return {key: float(np.interp(target, gm_id[order], values[order])) for key, values in table.items()}


def summary_text(tables):
    columns = ("Device", "gm/ID", "ID/W", "\\|Vgs\\|", "gds/ID", "Vdsat", "fT")
    units = ("", "1/V", "uA/um", "V", "1/V", "V", "MHz")
    rows = []
    for device in DEVICES:
        table = tables[(device, SUMMARY_CORNER, SUMMARY_LENGTH)]
        for target in SUMMARY_GMID:
            point = at_gmid(table, target)
            if point is None:
                raise SweepError(f"{device}: gm/ID {target} is outside the sweep")
            rows.append((
                device,
                f"{target:g}",
                f"{point['id_w'] * 1e6:.3g}",
                f"{point['vgs']:.3f}",
                f"{point['gds_id']:.3g}",
                f"{point['vdsat']:.3f}",
                f"{point['ft'] / 1e6:.0f}" if point["ft"] >= 1e8 else f"{point['ft'] / 1e6:.3g}",
            ))
    widths = [max(len(str(cell)) for cell in column) for column in zip(columns, units, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([
        ".. Generated by scripts/gmid.py from its own ngspice sweeps, do not edit by hand.",
        "",
        "gm/ID summary",
        "=============",
        "",
        f"Each device is {WIDTH:g} um wide and {SUMMARY_LENGTH:g} um long at {SUMMARY_CORNER}, "
        f"with \\|Vds\\| = {VDS:g} V and the source tied to the body. "
        "The full tables for every corner and length are written to the output folder.",
        "",
        rule,
        line(columns),
        line(units),
        rule,
        *[line(row) for row in rows],
        rule,
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the SKY130 1.8 V MOS devices")
    parser.add_argument("--out", type=Path, default=Path("build/gmid"), help="folder for the CSV tables")
    parser.add_argument("--doc", type=Path, help="also write the reStructuredText summary here")
    parser.add_argument("--work", type=Path, help="folder for the ngspice decks and logs (default: a temporary one)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    args = parser.parse_args(argv)

    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        print(f"gmid: model library {library} not found", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="gmid_") as scratch:
        work = args.work if args.work else Path(scratch)

        # SWEEPS
        try:
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                futures = {corner: pool.submit(run_corner, corner, library, work) for corner in CORNERS}
                sweeps = {corner: future.result() for corner, future in futures.items()}

            # TABLES
            tables = {}
            for device in DEVICES:
                for corner, (vgs, columns) in sweeps.items():
                    path = args.out / f"{device}_{corner}.csv"
                    path.unlink(missing_ok=True)
                    for length in lengths_for(device):
                        table = device_table(vgs, columns, device, length)
                        tables[(device, corner, length)] = table
                        write_csv(path, table, length)

            # SUMMARY
            if args.doc:
                text = summary_text(tables)
                args.doc.parent.mkdir(parents=True, exist_ok=True)
                args.doc.write_text(text)
        except (SweepError, OSError, ValueError) as error:
            print(f"gmid: {error}", file=sys.stderr)
            return 1

    print(f"gmid: {len(tables)} tables written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
