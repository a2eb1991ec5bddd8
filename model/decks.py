from .channel import BITS, RESET_CODE

LEVELS = [f"code{bit}" for bit in range(BITS)] + ["cal", "ug", "swdec", "dec", "decb"]
CODE_LEVELS = [f"code{bit}" for bit in range(BITS)] + ["dec", "decb"]
CONTROLLER = [f"code{bit}" for bit in range(BITS)] + ["cal", "strobe_en"]

# Unity-gain codes that give the bit weights on both sides of the major carry
UPPER_CODES = [RESET_CODE | (1 << bit) for bit in range(BITS - 1)]
LOWER_CODES = [(RESET_CODE - 1) & ~(1 << bit) for bit in range(BITS - 1)]
WEIGHT_CODES = [RESET_CODE, RESET_CODE - 1] + UPPER_CODES + LOWER_CODES

MODES = {
    # the calibration's unity-gain phase: S_ug closed, S_pd parks IN, S_in open
    "unity": {"cal": 1, "ug": 1, "swdec": 0, "dec": 0, "decb": 1},
    # the same with the half-step unit on; S_ref stays open so the loop holds. decb stays high, because
    # in the decide phase it opens the sink gates' hold, which would leave them floating in an
    # operating point; the DAC takes its own decb from dec.
    "unity_half": {"cal": 1, "ug": 1, "swdec": 0, "dec": 1, "decb": 1},
    "normal": {"cal": 0, "ug": 0, "swdec": 0, "dec": 0, "decb": 1},
}

# Controller timing as sarctl gives it: bridge and d_cosim delays, then the bridge's edge
CONTROLLER_DELAY = 350e-12
CONTROLLER_EDGE = 150e-12
CLOCK_EDGE = 1e-9
PERIOD = 1e-6
FIRST_EDGE = 0.5e-6
VREF_LEVEL = 1.0

SOURCES = f"""
* SUPPLIES AND REFERENCES
vsup vdd 0 {{vdd}}
vss vss 0 0
vrefsrc vref_src 0 {VREF_LEVEL:g}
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


def unity():
    """The core alone in unity gain, as in the trim bench."""
    return SOURCES + _drivers(CODE_LEVELS) + f"""
* CORE IN UNITY GAIN
xcore vdd vss vref out out ibias vref dec decb {CODE_PORTS} core
cload out 0 1p

.option klu noopiter
"""


def gain():
    """Op-amp loaded by the feedback network, loop open for AC only, as in opamp_ac."""
    return SOURCES + _drivers(CODE_LEVELS) + f"""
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


def feedback(vin):
    return f"""
vss vss 0 0
vin in 0 {vin:.9g}
iload out 0 dc 0
xfeedback out in vss feedback
"""


def _steps(name, times, levels, vdd):
    """A PWL source that moves between logic levels at the given times with the bridge's edge."""
    points = [f"0 {vdd * levels[0]:g}"]
    for time, before, after in zip(times, levels[:-1], levels[1:]):
        if before != after:
            points.append(f"{time:.12g} {vdd * before:g}")
            points.append(f"{time + CONTROLLER_EDGE:.12g} {vdd * after:g}")
    return f"vlevel_{name} level_{name} 0 pwl({' '.join(points)})"


def decide(vdd, top, codes):
    """The channel's top with the controller's outputs played back. CAL rises with the first clock
    edge and STROBE_EN with the first falling edge, as the controller sets them. codes[0] is applied
    from the start, and codes[k] on the clk_late edge that follows the k-th strobe, so strobe k
    decides codes[k - 1]."""
    rising = [FIRST_EDGE + CLOCK_EDGE / 2 + index * PERIOD for index in range(len(codes) + 1)]
    lines = [f".include {top}", SOURCES,
             "* CLOCK, 1 MHZ, AS IN THE CHANNEL BENCH",
             f"vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE:.9g} {CLOCK_EDGE:.9g} {CLOCK_EDGE:.9g} "
             f"{PERIOD / 2 - CLOCK_EDGE:.9g} {PERIOD:.9g})",
             "rclk clk_src clk 100", "",
             "* CAL AND STROBE ENABLE",
             _steps("cal", [rising[0] + CONTROLLER_DELAY], [0, 1], vdd),
             _steps("strobe_en", [rising[0] + PERIOD / 2 + CONTROLLER_DELAY], [0, 1], vdd), "",
             "* TRIAL CODES",
             "* Registered on clk_late through the controller's bridges and delay, so each code moves where",
             "* the controller would move it.",
             f".model late_input adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=50p fall_delay=50p",
             f".model code_output dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=150p t_fall=150p",
             ".model code_low d_dff clk_delay=300p set_delay=300p reset_delay=300p ic=0",
             ".model code_high d_dff clk_delay=300p set_delay=300p reset_delay=300p ic=1",
             "alate [clk_late] [clk_late_logic] late_input"]
    # each next code waits a quarter period ahead of the clk_late edge that takes it
    next_times = [time - PERIOD / 4 for time in rising[1:len(codes)]]
    for bit in range(BITS):
        levels = [(code >> bit) & 1 for code in codes]
        lines.append(_steps(f"next{bit}", next_times, levels, vdd))
        lines.append(f"anext{bit} [level_next{bit}] [next{bit}_logic] late_input")
        model = "code_high" if levels[0] else "code_low"
        lines.append(f"aflop{bit} next{bit}_logic clk_late_logic NULL NULL code{bit}_logic NULL {model}")
        lines.append(f"aout{bit} [code{bit}_logic] [level_code{bit}] code_output")
    lines += ["", "* CONTROLLER OUTPUT BUFFERS AND WIRES"]
    for name in CONTROLLER:
        lines.append(f"xbuf_{name} level_{name} vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2")
        lines.append(f"cwire_{name} {name} vss 5f")
    lines.append(f"""
* PHOTODIODE, 2 PF, DARK
iph vdd in dc 0
cpd in vdd 2p

xdut vdd vss in out vref ibias clk clk_late cmp {CODE_PORTS} cal strobe_en ermtrimtia
cload out 0 1p
""")
    return "\n".join(lines)


def decide_stop(codes):
    """Just past the last strobe."""
    return FIRST_EDGE + len(codes) * PERIOD + 20e-9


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


def levels(vdd, code, dec=0):
    # decb high at both levels of dec, as in the unity_half mode
    lines = [f"alter vlevel_code{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(BITS)]
    lines += [f"alter vlevel_dec dc = {vdd * dec:g}", f"alter vlevel_decb dc = {vdd:g}"]
    return "\n".join(lines) + "\n"


def unity_offset(vdd, code, name, half=False):
    return state(vdd, code, "unity_half" if half else "unity", 0.0) + f"""op
let {name} = v(out) - v(vref)
print {name}
"""


def control(body):
    return ".control\n" + body + ".endc\n.end\n"


def project_deck(text, placed):
    """A bench deck of the project with its includes resolved for a command bench. placed maps each
    included file's name to the path that replaces it, or to None where the run's netlist already
    holds that block. The deck's title becomes a comment, since the caller puts the run's preamble
    first."""
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise ValueError("the deck is empty or has no title line")
    result = ["* " + lines[0].lstrip("* ")]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            name = words[1].rsplit("/", 1)[-1] if len(words) > 1 else ""
            if name not in placed:
                raise ValueError(f"the deck includes {name or 'nothing'}, which the model cannot place")
            if placed[name] is None:
                continue
            line = f".include {placed[name]}"
        result.append(line)
    return "\n".join(result) + "\n"
