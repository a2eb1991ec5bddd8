#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MARK = "* UNIT ARRAY, typed out by scripts/unit_arrays.py"
BITS = 7
DIODE_UNITS = 158


def dac_units():
    return [f"xsrc{bit}_{unit} s{bit} vbp vdd dac_unit" for bit in range(BITS) for unit in range(2 ** bit)]


def diode_units():
    return [f"xdiode_{unit} vbp vbp vdd dac_unit" for unit in range(DIODE_UNITS)]


SECTIONS = {"ip/trimdac.spice": dac_units, "ip/trimref.spice": diode_units}


def fill(text, units, where):
    """Replace the lines from the marker up to the next blank line."""
    lines = text.split("\n")
    if lines.count(MARK) != 1:
        raise ValueError(f"{where}: needs exactly one line '{MARK}'")
    start = lines.index(MARK) + 1
    end = start
    while end < len(lines) and lines[end].strip():
        if not lines[end].rstrip().endswith(" dac_unit"):
            raise ValueError(f"{where}:{end + 1}: not a generated unit, end the section with a blank line")
        end += 1
    if end == len(lines):
        raise ValueError(f"{where}: the generated section must end with a blank line")
    return "\n".join(lines[:start] + units + lines[end:])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type out the DAC and bias diode unit arrays.")
    parser.add_argument("--check", action="store_true", help="fail if a netlist differs from what would be written")
    args = parser.parse_args(argv)

    stale = []
    for name, units in SECTIONS.items():
        path = ROOT / name
        try:
            old = path.read_text()
            new = fill(old, units(), name)
        except (OSError, ValueError) as error:
            print(f"unit_arrays: {error}", file=sys.stderr)
            return 1
        if new == old:
            continue
        stale.append(name)
        if not args.check:
            path.write_text(new)

    if args.check and stale:
        print(f"unit_arrays: out of date: {', '.join(stale)}", file=sys.stderr)
        return 1
    for name in stale:
        print(f"unit_arrays: wrote {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
