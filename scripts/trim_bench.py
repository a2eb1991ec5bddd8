import re
import sys

from model.spice import Setup, SimulationError, run

CODES = 128
SEED_CODE = 64
CHECK_CODES = [0, CODES - 1]

# Seeded nodes: the op-amp's and trim reference's own nets and the DAC's bit, steering and cascode
# nodes, flattened in the extracted core (xdut.xamp_tail) and hierarchical in the schematic
# (xdut.xamp.tail). Unit stacks are left out, because every nodeset adds a search of its matrix row
# to each Newton iteration. Without the DAC nodes the sweep stops up to 0.8 uV short away from the
# seed code at tt and falls back to gmin stepping at ss.
SEEDED = re.compile(r"^(out|xdut\.(d1|d2|vbp)|xdut\.(xamp|xref)[._][^.]+"
                    r"|xdut\.xdac[._](s[0-6]|t[0-6]|vcas|sfix|shalf|thalf|sinkm|park|parkm))$")

# largest difference between the sweep and a gmin-stepped operating point at the same code
MATCH_V = 10e-9

CIRCUIT = """
* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vss vss 0 0
vrefsrc vref_src 0 1.0
rrefsrc vref_src vref 200
ibias vdd ibias 5u

* CODE FROM THE SWEPT LEVEL, THROUGH KIT BUFFERS
vcode code 0 0
bbit0 bit0 0 v={vdd}*(floor(v(code)+0.001) - 2*floor(v(code)/2+0.001))
bbit1 bit1 0 v={vdd}*(floor(v(code)/2+0.001) - 2*floor(v(code)/4+0.001))
bbit2 bit2 0 v={vdd}*(floor(v(code)/4+0.001) - 2*floor(v(code)/8+0.001))
bbit3 bit3 0 v={vdd}*(floor(v(code)/8+0.001) - 2*floor(v(code)/16+0.001))
bbit4 bit4 0 v={vdd}*(floor(v(code)/16+0.001) - 2*floor(v(code)/32+0.001))
bbit5 bit5 0 v={vdd}*(floor(v(code)/32+0.001) - 2*floor(v(code)/64+0.001))
bbit6 bit6 0 v={vdd}*(floor(v(code)/64+0.001) - 2*floor(v(code)/128+0.001))
xb0 bit0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_1
xb1 bit1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_1
xb2 bit2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_1
xb3 bit3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_1
xb4 bit4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_1
xb5 bit5 vss vss vdd vdd code5 sky130_fd_sc_hd__buf_1
xb6 bit6 vss vss vdd vdd code6 sky130_fd_sc_hd__buf_1
xbdec vss vss vss vdd vdd dec sky130_fd_sc_hd__buf_1
xbdecb vdd vss vss vdd vdd decb sky130_fd_sc_hd__buf_1

* CORE IN UNITY GAIN, NORMAL MODE
xdut vdd vss vref out out ibias vref dec decb code0 code1 code2 code3 code4 code5 code6 core
cload out 0 1p
"""

POINTS = f"""
.option klu noopiter

.control
foreach code {" ".join(str(code) for code in CHECK_CODES)} {SEED_CODE}
  alter vcode dc = $code
  op
  let point_$code = v(out) - v(vref)
  print point_$code
end
wrnodev trim_nodes.txt
.endc
.end
"""

# Under the hs compatibility mode every sweep point is a new operating point, so the last point's
# solution is never the start of the next. Nodesets from the seed code let Newton converge in about
# 20 iterations where gmin stepping takes about 280, and reltol is tightened because Newton from a
# nodeset stops up to 7 uV short at the default.
SWEEP = f"""
.include trim_nodeset.spice
.option klu reltol=1e-5

.control
dc vcode 0 {CODES - 1} 1
let offset = v(out) - v(vref)
let steps = offset[1,{CODES - 1}] - offset[0,{CODES - 2}]
let step_mv = 1000*maximum(abs(steps))
let step_least_mv = 1000*minimum(steps)
let range_low_mv = 1000*(offset[{SEED_CODE}] - offset[0])
let range_high_mv = 1000*(offset[{CODES - 1}] - offset[{SEED_CODE}])
let range_mv = range_low_mv
if range_high_mv < range_low_mv
  let range_mv = range_high_mv
end
print step_mv step_least_mv range_low_mv range_high_mv range_mv
foreach code {" ".join(str(code) for code in CHECK_CODES)} {SEED_CODE}
  let sweep_$code = offset[$code]
  print sweep_$code
end
wrdata trim_transfer.txt offset
.endc
.end
"""

FIGURES = ["step_mv", "step_least_mv", "range_low_mv", "range_high_mv", "range_mv"]


def nodesets(path):
    """Nodeset lines for the seeded nodes, from the solution that wrnodev wrote at the seed code."""
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)\s*$", line)
        if match and SEEDED.match(match.group(1)):
            lines.append(f".nodeset v({match.group(1)})={match.group(2)}")
    if not lines:
        raise SimulationError(f"{path.name} holds none of the seeded nodes")
    return "\n".join(lines) + "\n"


def main():
    codes = CHECK_CODES + [SEED_CODE]
    try:
        setup = Setup()
        points = run(setup, "trim_points", setup.preamble("trim points") + CIRCUIT + POINTS,
                     [f"point_{code}" for code in codes])
        (setup.directory / "trim_nodeset.spice").write_text(nodesets(setup.directory / "trim_nodes.txt"))
        sweep = run(setup, "trim_sweep", setup.preamble("trim sweep") + CIRCUIT + SWEEP,
                    FIGURES + [f"sweep_{code}" for code in codes])

        # The two runs must draw the same mismatch sample and reach the same solutions.
        for code in codes:
            if abs(sweep[f"sweep_{code}"] - points[f"point_{code}"]) > MATCH_V:
                raise SimulationError(f"at code {code} the sweep reads {sweep[f'sweep_{code}']:.10g} V "
                                      f"and the operating point {points[f'point_{code}']:.10g} V")
        log = (setup.directory / "trim_sweep.log").read_text(errors="replace")
        fallbacks = log.count("Starting dynamic gmin stepping")
    except SimulationError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"trim: {fallbacks} of {CODES} sweep points fell back to gmin stepping")
    for name in FIGURES:
        print(f"{name} = {sweep[name]:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
