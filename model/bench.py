import argparse
import json
import sys

import numpy as np

from . import channel, decks, measure
from .spice import Setup, SimulationError, read_table, run

CHANNEL_CURRENT = 7.5e-6
CHANNEL_FIGURES = ["out_mid_v", "code", "offset_signed_mv"]


def weight_run(setup, name, temp):
    """Unity-gain offsets at the weight codes in the channel's blocks, whose element list the
    drift's normal-mode runs share."""
    body = ""
    for code in decks.WEIGHT_CODES:
        body += decks.unity_offset(setup.vdd, code, f"vos_c{code}")
    body += decks.unity_offset(setup.vdd, decks.RESET_CODE, "vos_half", half=True)
    expect = ["vos_half"] + [f"vos_c{code}" for code in decks.WEIGHT_CODES]
    values = run(setup, name, setup.preamble(name, temp) + decks.tia() + decks.control(body), expect)
    return parameters(values)


def parameters(values):
    reset = values[f"vos_c{decks.RESET_CODE}"]
    below = values[f"vos_c{decks.RESET_CODE - 1}"]
    return {
        "reset_offset": reset,
        "carry_step": reset - below,
        "upper_weights": [values[f"vos_c{code}"] - reset for code in decks.UPPER_CODES],
        "lower_weights": [below - values[f"vos_c{code}"] for code in decks.LOWER_CODES],
        "half_step": values["vos_half"] - reset,
    }


def offsets(parameters):
    return channel.code_offsets(parameters["reset_offset"], parameters["carry_step"],
                                parameters["upper_weights"], parameters["lower_weights"])


def normal_run(setup, name, code, current, temps, reference, reference_temp):
    """The transistors at one code in normal mode. At the weight run's temperature a unity-gain
    point at the reset code must repeat that run's, showing that both runs drew the same mismatch."""
    expect = []
    runs = {}
    for temp in temps:
        label = f"{name}_{'m' if temp < 0 else ''}{abs(temp):g}"
        repeat = temp == reference_temp
        body = decks.unity_offset(setup.vdd, decks.RESET_CODE, "vos_repeat") if repeat else ""
        body += decks.state(setup.vdd, code, "normal", current) + """op
let out_normal = v(out)
let in_normal = v(in)
let vref_level = v(vref)
print out_normal in_normal vref_level
"""
        expect = ["out_normal", "in_normal", "vref_level"] + (["vos_repeat"] if repeat else [])
        values = run(setup, label, setup.preamble(label, temp) + decks.tia() + decks.control(body), expect)
        if repeat and abs(values["vos_repeat"] - reference) > 1e-7:
            raise SimulationError(f"{label}: the unity-gain offset at code {decks.RESET_CODE} moved from "
                                  f"{reference:.6e} to {values['vos_repeat']:.6e}, so the runs differ in mismatch")
        runs[temp] = values
    return runs


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# BLOCK RUNS
def unity_run(setup):
    """Unity-gain offsets of the core alone at the weight codes, and the half-step unit at 64."""
    body = ""
    for code in decks.WEIGHT_CODES:
        body += decks.levels(setup.vdd, code) + f"op\nlet vos_c{code} = v(out) - v(vref)\nprint vos_c{code}\n"
    body += decks.levels(setup.vdd, decks.RESET_CODE, dec=1) + "op\nlet vos_half = v(out) - v(vref)\nprint vos_half\n"
    expect = [f"vos_c{code}" for code in decks.WEIGHT_CODES] + ["vos_half"]
    values = run(setup, "unity", setup.preamble("unity") + decks.unity() + decks.control(body), expect)
    return parameters(values)


def feedback_run(setup, vin, currents):
    """Chord resistance of the feedback block alone, IN held at vin, at each current."""
    body = ""
    for index, current in enumerate(currents):
        body += f"alter iload dc = {current:g}\nop\nlet rf_{index} = (v(in) - v(out))/{current:g}\nprint rf_{index}\n"
    expect = [f"rf_{index}" for index in range(len(currents))]
    values = run(setup, "feedback", setup.preamble("feedback") + decks.feedback(vin) + decks.control(body), expect)
    return [values[f"rf_{index}"] for index in range(len(currents))]


def noise_run(setup, current):
    """VREF and the input-referred noise of the core, feedback network and switches in normal mode
    at the reset code."""
    body = decks.state(setup.vdd, decks.RESET_CODE, "normal", max(current, 1e-6)) + """op
let vref_normal = v(vref)
print vref_normal
noise v(out) iph dec 20 1k 1meg 1
setplot noise1
wrdata noise.txt inoise_spectrum
setplot noise2
let in_rms_na = 1e9*inoise_total
print in_rms_na
"""
    values = run(setup, "noise", setup.preamble("noise") + decks.tia() + decks.control(body),
                 ["vref_normal", "in_rms_na"])
    spectrum = read_table(setup.directory / "noise.txt", 1)
    return values["vref_normal"], 1e9 * channel.input_noise(spectrum[:, 0], spectrum[:, 1]), values["in_rms_na"]


def gain_run(setup, code, current, name="gain"):
    body = decks.levels(setup.vdd, code) + f"""alter iph dc = {current:g}
op
ac dec 1 1 10
let gain_abs = mag(v(out)/v(inn))
let gain = gain_abs[0]
print gain
"""
    values = run(setup, name, setup.preamble(name) + decks.gain() + decks.control(body), ["gain"])
    return values["gain"]


def decide_codes(centre):
    """Trial codes on both sides of centre. The first only sets the history, so each later one
    follows a decide phase on the other side of the threshold, as late in the search."""
    centre = min(max(centre, 1), channel.CODES - 2)
    return [centre + 1, centre - 1, centre + 1]


def decide_run(setup, table, half_step):
    """OUT - VREF at each strobe of the channel's top with the controller's outputs played back.

    A mismatch sample of this deck is another part than that of the unity-gain run, so its offsets
    are the part's own normal-mode offset at one code plus the unity-gain table's steps from there.
    An operating point at the reset code places the trials around the part's own rounding code, and
    the transient's operating point gives the offset at its first trial.
    """
    top = setup.root / "ip" / "ermtrimtia.spice"
    probe = [decks.RESET_CODE] * len(decide_codes(decks.RESET_CODE))
    body = "op\nlet vos_reset = v(in) - v(vref)\nprint vos_reset\n"
    deck = setup.preamble("decide_op") + decks.decide(setup.vdd, top, probe) + decks.control(body)
    reset = run(setup, "decide_op", deck, ["vos_reset"])["vos_reset"]
    centre = channel.search(reset + table - table[decks.RESET_CODE], half_step)
    codes = decide_codes(centre)

    body = f"""save v(out) v(vref) v(in) v(xdut.strobe)
tran 10n {decks.decide_stop(codes):.9g}
let vos_first = v(in)[0] - v(vref)[0]
print vos_first
wrdata decide.txt v(out) v(vref) v(xdut.strobe)
"""
    deck = setup.preamble("decide") + decks.decide(setup.vdd, top, codes) + decks.control(body)
    values = run(setup, "decide", deck, ["vos_first"])
    trace = read_table(setup.directory / "decide.txt", 3)
    time = trace[:, 0]
    strobes = measure.rising_edges(time, trace[:, 5], setup.vdd / 2)
    if strobes.size != len(codes):
        raise SimulationError(f"decide: {strobes.size} strobes for {len(codes)} decisions")
    at_strobe = measure.sample_at(time, trace[:, 1] - trace[:, 3], strobes)
    static = values["vos_first"] + table[codes] - table[codes[0]]
    return {"decide_codes": [int(code) for code in codes], "decide_strobe_v": at_strobe.tolist(),
            "decide_static": static.tolist(), "decide_reset_offset": reset,
            "decide_first_offset": values["vos_first"]}


def latch_run(setup):
    """The latch's threshold in OUT - VREF, the middle of the rising and falling staircases of the
    latch bench's own deck."""
    source = setup.root / "benches" / "latch_timing.sp"
    try:
        deck = decks.project_deck(source.read_text(), {"latch.spice": None})
    except (OSError, ValueError) as error:
        raise SimulationError(f"latch: {error}") from None
    values = run(setup, "latch", setup.preamble("latch") + deck, ["latch_offset_up_mv", "latch_offset_down_mv"])
    return 0.5e-3 * (values["latch_offset_up_mv"] + values["latch_offset_down_mv"])


def channel_run(setup):
    """The channel bench's own deck, calibrated by the controller in d_cosim."""
    source = setup.root / "benches" / "channel.sp"
    controller = setup.directory / "sarctl.spice"
    try:
        text = source.read_text()
        controller.write_text((setup.root / "ip" / "sarctl.spice").read_text().replace("$ROOT", str(setup.root)))
        deck = decks.project_deck(text, {"ermtrimtia.spice": setup.root / "ip" / "ermtrimtia.spice",
                                         "sarctl.spice": controller})
    except (OSError, ValueError) as error:
        raise SimulationError(f"channel: {error}") from None
    return run(setup, "channel", setup.preamble("channel") + deck, CHANNEL_FIGURES)


# MODEL
def blocks(setup, current):
    """Every block run that the model takes a parameter from, at the run's corner and sample."""
    unity = unity_run(setup)
    table = offsets(unity)
    vref, noise_na, noise_spice_na = noise_run(setup, current)
    currents = [CHANNEL_CURRENT] if current == CHANNEL_CURRENT else [CHANNEL_CURRENT, current]
    rf = feedback_run(setup, decks.VREF_LEVEL, currents)

    ideal = channel.search(table, unity["half_step"])
    decide = decide_run(setup, table, unity["half_step"])
    latch_level = latch_run(setup)

    # the first trial's unity-gain phase starts from normal mode, so it is left out of the fit
    gain, threshold, shift = channel.decision_shift(decide["decide_static"][1:], decide["decide_strobe_v"][1:],
                                                    latch_level, unity["half_step"])
    record = dict(unity, **decide, vref=vref, rf=rf[0], rf_at_current=rf[-1], noise_na=noise_na,
                  noise_spice_na=noise_spice_na, decide_gain=gain, decide_threshold=threshold,
                  latch_level=latch_level, shift=shift, ideal_code=ideal, current=current,
                  corner=setup.corner, seed=setup.seed)
    return record, table


def predict(setup, record, table, current, rf, name):
    code = channel.search(table, record["half_step"], record["shift"])
    gain = gain_run(setup, code, current, name)
    return code, gain, channel.output(record["vref"], table[code], current, rf, gain)


def model_point(setup, current):
    record, table = blocks(setup, current)
    code, gain, out_model = predict(setup, record, table, current, record["rf_at_current"], "gain")
    if current == CHANNEL_CURRENT:
        out_at_plateau = out_model
    else:
        out_at_plateau = predict(setup, record, table, CHANNEL_CURRENT, record["rf"], "gain_plateau")[2]
    measured = channel_run(setup)

    step = (table[-1] - table[0]) / (channel.CODES - 1)
    figures = {
        "code": code,
        "ideal_code": record["ideal_code"],
        "untrimmed_mv": 1e3 * record["reset_offset"],
        "step_mv": 1e3 * step,
        "dnl_worst_lsb": float(np.max(np.abs(channel.dnl(table)))),
        "half_step_mv": 1e3 * record["half_step"],
        "decide_gain": record["decide_gain"],
        "decide_threshold_mv": 1e3 * record["decide_threshold"],
        "latch_level_mv": 1e3 * record["latch_level"],
        "shift_mv": 1e3 * record["shift"],
        "residual_mv": 1e3 * table[code],
        "rf_kohm": 1e-3 * record["rf"],
        "gain_db": 20 * np.log10(gain),
        "noise_na": record["noise_na"],
        "noise_rf_na": 1e9 * channel.resistor_noise(record["rf_at_current"], setup.temp),
        "noise_spice_na": record["noise_spice_na"],
        "out_model_v": out_model,
        "out_model_plateau_v": out_at_plateau,
        "out_channel_v": measured["out_mid_v"],
        "channel_code": measured["code"],
        "channel_offset_mv": measured["offset_signed_mv"],
        "error_mv": 1e3 * abs(out_at_plateau - measured["out_mid_v"]),
    }
    record.update(code=code, gain=gain, channel=measured, figures=figures, cpu_s=setup.cpu)
    (setup.directory / "model.json").write_text(json.dumps(record, indent=1, default=float))
    return figures


def feedback_point(setup):
    """The model's reading of Rf on its own, from the same deck at the channel's plateau."""
    return {"rf_kohm": 1e-3 * feedback_run(setup, decks.VREF_LEVEL, [CHANNEL_CURRENT])[0]}


# DRIFT
def drift(setup, hot=105.0, cold=-40.0):
    calibration_temp = 27.0
    cool = weight_run(setup, "weights_27", calibration_temp)
    code = channel.search(offsets(cool), cool["half_step"])
    warm = weight_run(setup, "weights_105", hot)
    model_drift = (offsets(warm)[code] - offsets(cool)[code]) / (hot - calibration_temp)

    reads = normal_run(setup, "r7", code, 0.0, [cold, calibration_temp, hot], cool["reset_offset"],
                       calibration_temp)
    offset = {temp: values["in_normal"] - values["vref_level"] for temp, values in reads.items()}
    figures = {
        "code": code,
        "residual_27_mv": 1e3 * offsets(cool)[code],
        "uv_per_c": 1e6 * abs(model_drift),
        "model_signed_uv_per_c": 1e6 * model_drift,
        "r7_offset_m40_mv": 1e3 * offset[cold],
        "r7_offset_27_mv": 1e3 * offset[calibration_temp],
        "r7_offset_105_mv": 1e3 * offset[hot],
        "r7_hot_uv_per_c": 1e6 * (offset[hot] - offset[calibration_temp]) / (hot - calibration_temp),
        "r7_cold_uv_per_c": 1e6 * (offset[cold] - offset[calibration_temp]) / (cold - calibration_temp),
    }
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("bench", choices=["model", "feedback", "drift"])
    parser.add_argument("--current", type=float, default=7.5e-6, help="photocurrent (A)")
    arguments = parser.parse_args(argv)
    import os
    if os.environ.get("SIGNOFF_IIN"):
        arguments.current = float(os.environ["SIGNOFF_IIN"])
    try:
        setup = Setup()
        if arguments.bench == "model":
            figures = model_point(setup, arguments.current)
        elif arguments.bench == "feedback":
            figures = feedback_point(setup)
        else:
            figures = drift(setup)
    except (SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
