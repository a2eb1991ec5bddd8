from .channel import BITS, RESET_CODE

LEVELS = [f"code{bit}" for bit in range(BITS)] + ["cal", "ug", "swdec", "dec", "decb"]

# Unity-gain codes that give the bit weights on both sides of the major carry
UPPER_CODES = [RESET_CODE | (1 << bit) for bit in range(BITS - 1)]
LOWER_CODES = [(RESET_CODE - 1) & ~(1 << bit) for bit in range(BITS - 1)]
WEIGHT_CODES = [RESET_CODE, RESET_CODE - 1] + UPPER_CODES + LOWER_CODES

MODES = {
    # the calibration's unity-gain phase: S_ug closed, S_pd parks IN, S_in open
    "unity": {"cal": 1, "ug": 1, "swdec": 0, "dec": 0, "decb": 1},
    # the same with the half-step unit on; S_ref stays open so the loop holds
    "unity_half": {"cal": 1, "ug": 1, "swdec": 0, "dec": 1, "decb": 0},
    "normal": {"cal": 0, "ug": 0, "swdec": 0, "dec": 0, "decb": 1},
}

SOURCES = """
* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vss vss 0 0
vrefsrc vref_src 0 1.0
rrefsrc vref_src vref 200
ibias vdd ibias 5u
"""


def _drivers(names):
    lines = ["", "* CONTROL LEVELS THROUGH KIT BUFFERS"]
    for name in names:
        lines.append(f"vlevel_{name} level_{name} 0 0")
        lines.append(f"xbuf_{name} level_{name} vss vss vdd vdd {name} sky130_fd_sc_hd__buf_1")
    return "\n".join(lines) + "\n"


CODE_PORTS = " ".join(f"code{bit}" for bit in range(BITS))


def tia():
    """Core, feedback network and switches as in the channel; the element list never changes,
    so every run of one sample draws the same mismatch."""
    return SOURCES + _drivers(LEVELS) + f"""
* PHOTODIODE, 2 PF, CATHODE AT VDD
iph vdd in dc 0 ac 1
cpd in vdd 2p

xcore vdd vss vref inn out ibias vref dec decb {CODE_PORTS} core
xfeedback out in vss feedback
xswitch vdd vss in inn out vref vref cal ug swdec calsw
cload out 0 1p
"""


def gain():
    """Op-amp loaded by the feedback network, loop open for AC only, as in opamp_ac."""
    return SOURCES + _drivers([f"code{bit}" for bit in range(BITS)] + ["dec", "decb"]) + f"""
xcore vdd vss vref inn out ibias vref dec decb {CODE_PORTS} core
xfeedback out in vss feedback
lopen in inn 1g
cground in 0 1
cdrive inn drive 1
vdrive drive 0 dc 0 ac 1
iph vdd in dc 0
cpd in vdd 2p
cload out 0 1p
"""


def feedback():
    return """
vss vss 0 0
vin in 0 1.0
iload out 0 dc 0
xfeedback out in vss feedback
"""


def state(vdd, code=None, mode=None, current=None):
    lines = []
    if code is not None:
        for bit in range(BITS):
            lines.append(f"alter vlevel_code{bit} dc = {vdd * ((code >> bit) & 1):g}")
    if mode is not None:
        for name, level in MODES[mode].items():
            lines.append(f"alter vlevel_{name} dc = {vdd * level:g}")
    if current is not None:
        lines.append(f"alter iph dc = {current:g}")
    return "\n".join(lines) + "\n"


def unity_offset(vdd, code, name, half=False):
    return state(vdd, code, "unity_half" if half else "unity", 0.0) + f"""op
let {name} = v(out) - v(vref)
print {name}
"""


def control(body):
    return ".control\n" + body + ".endc\n.end\n"
