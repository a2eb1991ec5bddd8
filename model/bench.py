import argparse
import json
import sys

import numpy as np

from . import channel, decks
from .spice import Setup, SimulationError, read_table, run


def weight_run(setup, name, current, temp=None, noise=True):
    """Unity-gain offsets at the weight codes, then normal mode at the reset code."""
    # Rf is read in place from the drop across the feedback block, so it carries this sample's
    # resistor mismatch; a separate deck would draw another resistor. A small probe current
    # stands in for the dark point.
    probe = max(current, 1e-6)
    body = decks.state(setup.vdd, decks.RESET_CODE, "normal", probe)
    expect = ["vref_normal", "rf", "vos_half"] + [f"vos_c{code}" for code in decks.WEIGHT_CODES]
    if noise:
        body += """noise v(out) iph dec 20 1k 1meg 1
setplot noise1
wrdata noise.txt inoise_spectrum
setplot noise2
let in_rms_na = 1e9*inoise_total
print in_rms_na
"""
        expect.append("in_rms_na")
    body += f"""op
let vref_normal = v(vref)
let rf = (v(in) - v(out))/{probe:g}
print vref_normal rf
"""
    for code in decks.WEIGHT_CODES:
        body += decks.unity_offset(setup.vdd, code, f"vos_c{code}")
    body += decks.unity_offset(setup.vdd, decks.RESET_CODE, "vos_half", half=True)
    values = run(setup, name, setup.preamble(name, temp) + decks.tia() + decks.control(body), expect)
    return parameters(values)


def parameters(values):
    reset = values[f"vos_c{decks.RESET_CODE}"]
    below = values[f"vos_c{decks.RESET_CODE - 1}"]
    result = {
        "reset_offset": reset,
        "carry_step": reset - below,
        "upper_weights": [values[f"vos_c{code}"] - reset for code in decks.UPPER_CODES],
        "lower_weights": [below - values[f"vos_c{code}"] for code in decks.LOWER_CODES],
        "half_step": values["vos_half"] - reset,
        "vref": values["vref_normal"],
        "rf": values["rf"],
    }
    if "in_rms_na" in values:
        result["noise_spice_na"] = values["in_rms_na"]
    return result


def offsets(parameters):
    return channel.code_offsets(parameters["reset_offset"], parameters["carry_step"],
                                parameters["upper_weights"], parameters["lower_weights"])


def gain_run(setup, code, current):
    body = decks.state(setup.vdd, code) + f"""alter vlevel_dec dc = 0
alter vlevel_decb dc = {setup.vdd:g}
alter iph dc = {current:g}
op
ac dec 1 1 10
let gain_abs = mag(v(out)/v(inn))
let gain = gain_abs[0]
print gain
"""
    values = run(setup, "gain", setup.preamble("gain") + decks.gain() + decks.control(body), ["gain"])
    return values["gain"]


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


def model_point(setup, current):
    weights = weight_run(setup, "weights", current)
    table = offsets(weights)
    code = channel.search(table, weights["half_step"])
    residual = table[code]
    rf = weights["rf"]
    gain = gain_run(setup, code, current)
    noise = read_table(setup.directory / "noise.txt", 1)
    noise_na = 1e9 * channel.input_noise(noise[:, 0], noise[:, 1])
    out_model = channel.output(weights["vref"], residual, current, rf, gain)

    transistors = normal_run(setup, "tia", code, current, [setup.temp], weights["reset_offset"],
                             setup.temp)[setup.temp]
    step = (table[-1] - table[0]) / (channel.CODES - 1)
    figures = {
        "code": code,
        "untrimmed_mv": 1e3 * weights["reset_offset"],
        "step_mv": 1e3 * step,
        "dnl_worst_lsb": float(np.max(np.abs(channel.dnl(table)))),
        "half_step_mv": 1e3 * weights["half_step"],
        "residual_mv": 1e3 * residual,
        "rf_kohm": 1e-3 * rf,
        "gain_db": 20 * np.log10(gain),
        "noise_na": noise_na,
        "noise_rf_na": 1e9 * channel.resistor_noise(rf, setup.temp),
        "noise_spice_na": weights["noise_spice_na"],
        "out_model_v": out_model,
        "out_transistor_v": transistors["out_normal"],
        "error_mv": 1e3 * abs(out_model - transistors["out_normal"]),
    }
    record = dict(weights, code=code, gain=gain, current=current, corner=setup.corner, seed=setup.seed,
                  figures=figures)
    (setup.directory / "model.json").write_text(json.dumps(record, indent=1))
    return figures


def drift(setup, hot=105.0, cold=-40.0):
    calibration_temp = 27.0
    cool = weight_run(setup, "weights_27", 0.0, calibration_temp, noise=False)
    code = channel.search(offsets(cool), cool["half_step"])
    warm = weight_run(setup, "weights_105", 0.0, hot, noise=False)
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
    parser.add_argument("bench", choices=["model", "drift"])
    parser.add_argument("--current", type=float, default=7.5e-6, help="photocurrent (A)")
    arguments = parser.parse_args(argv)
    import os
    if os.environ.get("SIGNOFF_IIN"):
        arguments.current = float(os.environ["SIGNOFF_IIN"])
    try:
        setup = Setup()
        if arguments.bench == "model":
            figures = model_point(setup, arguments.current)
        else:
            figures = drift(setup)
    except (SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
