import os
import re
import resource
import subprocess
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


class Setup:
    """Corner, sample and files of one run, from the environment signoff sets."""

    def __init__(self, environ=os.environ):
        try:
            self.directory = Path(environ["SIGNOFF_DIR"])
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.corner = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run through signoff") from None
        self.seed = environ.get("SIGNOFF_SEED", "")
        self.cpu = {}
        # signoff starts a command bench in the project's root
        self.root = Path.cwd().resolve()
        pdk = environ.get("PDK_ROOT", "/opt/pdk")
        self.cells = f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        for path in (self.header, self.netlist, self.cells):
            if not Path(path).is_file():
                raise SimulationError(f"{path} is missing")

    def preamble(self, title, temp=None):
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}", f".include {self.cells}"]
        if temp is not None:
            # a later .temp overrides the corner's
            lines.append(f".temp {temp:g}")
        return "\n".join(lines) + "\n"


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(setup, name, deck, expect):
    """Runs one deck in the run folder and returns the values it printed."""
    directory = setup.directory
    (directory / ".spiceinit").write_text(SPICEINIT)
    path = directory / f"{name}.sp"
    path.write_text(deck)
    before = _children_cpu()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True, text=True)
    setup.cpu[name] = _children_cpu() - before
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    for line in log.splitlines():
        if re.match(r"^\s*(Error|ERROR)\b", line) or "could not find a valid modelname" in line:
            raise SimulationError(f"{name}: {line.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [key for key in expect if key not in values]
    if missing:
        raise SimulationError(f"{name}: no value for {', '.join(missing)}, see {name}.log")
    return values


def read_table(path, columns):
    """Reads ngspice wrdata output: pairs of (scale, value) columns."""
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise SimulationError(f"{path} does not hold {columns} column pairs")
    return data
