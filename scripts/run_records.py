import math
import re


class RecordError(Exception):
    pass


def figure(text, name, where):
    match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if not match:
        raise RecordError(f"{where}: no {name} printed")
    try:
        value = float(match.group(1))
    except ValueError:
        raise RecordError(f"{where}: {name} reads {match.group(1)!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {name} is {value}")
    return value


def seed_of(text, where, kind="deck"):
    match = re.search(r"^\.option\s+seed\s*=\s*(\d+)", text, re.M | re.I)
    if not match:
        raise RecordError(f"{where}: no seed in the {kind}")
    return int(match.group(1))
