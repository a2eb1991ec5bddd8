import numpy as np

from .measure import rms_noise, zero_crossing

BITS = 7
CODES = 1 << BITS
RESET_CODE = 64
SCALARS = ("reset_offset", "carry_step", "half_step", "shift")
BOLTZMANN = 1.380649e-23


def code_offsets(reset_offset, carry_step, upper_weights, lower_weights):
    """Input-referred offset in normal mode at every code.

    Codes from 64 up are built from the offset at 64 and the weights of bits 0 to 5 measured
    from 64; codes below from the offset at 63 and the weights measured down from 63. The major
    carry's step joins the halves, so the model carries the DAC's error at the carry as measured.
    """
    upper = np.asarray(upper_weights, dtype=float)
    lower = np.asarray(lower_weights, dtype=float)
    if upper.shape != (BITS - 1,) or lower.shape != (BITS - 1,):
        raise ValueError(f"expected {BITS - 1} weights on each side of the major carry")
    values = np.concatenate((upper, lower, [reset_offset, carry_step]))
    if not np.all(np.isfinite(values)):
        raise ValueError("a weight or offset is not finite")
    low_bits = (np.arange(RESET_CODE)[:, None] >> np.arange(BITS - 1)) & 1
    above = reset_offset + low_bits @ upper
    below = reset_offset - carry_step - (1 - low_bits) @ lower
    return np.concatenate((below, above))


def search(offsets, half_step, shift=0.0):
    """The controller's search: a high CMP (OUT above VREF in the decide phase) clears the trial bit.

    The half-step unit flows only in the decide phase, so it shifts the comparison, not the result.
    shift is the input-referred rise of the decision threshold that the decide phase and the latch
    add, so a trial is kept while its offset is at or below shift - half_step.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (CODES,) or not np.all(np.isfinite(offsets)):
        raise ValueError(f"expected {CODES} finite offsets")
    if not (np.isfinite(half_step) and np.isfinite(shift)):
        raise ValueError("the half step and the threshold shift must be finite")
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if offsets[trial] + half_step - shift <= 0:
            code = trial
    return code


def decision_shift(static, at_strobe, latch_level, half_step):
    """Gain at the strobe, the static offset at which OUT crosses VREF there, and the shift of the
    search's threshold from its ideal (no decision error) value.

    static holds each trial's offset in normal mode and at_strobe its OUT - VREF at the strobe. The
    latch turns high at latch_level of OUT - VREF. With the half-step unit alone, OUT would cross
    VREF at an offset of -half_step and the shift would be zero.
    """
    if not (np.isfinite(latch_level) and np.isfinite(half_step)):
        raise ValueError("the latch level and the half step must be finite")
    gain, threshold = zero_crossing(static, at_strobe)
    return gain, threshold, threshold + latch_level / gain + half_step


def dnl(offsets):
    """Each step's error against the mean step, in steps."""
    steps = np.diff(np.asarray(offsets, dtype=float))
    mean_step = (offsets[-1] - offsets[0]) / (CODES - 1)
    return steps / mean_step - 1


def output(vref, residual, current, rf, gain):
    """OUT in normal mode: VREF plus the residual offset, less the photocurrent through Rf,
    reduced by the loop's finite gain."""
    if gain <= 0 or rf <= 0:
        raise ValueError("gain and feedback resistance must be positive")
    return vref + residual - current * rf * gain / (1 + gain)


def input_noise(freq, density, f_low=1e3, f_high=1e6):
    """Input-referred rms noise current from its density (A/rtHz)."""
    return rms_noise(freq, density, f_low, f_high)


def resistor_noise(rf, temp_c, f_low=1e3, f_high=1e6):
    """Thermal noise current of Rf over the band, the floor under the input-referred noise."""
    return np.sqrt(4 * BOLTZMANN * (temp_c + 273.15) / rf * (f_high - f_low))


def calibrate(reset_offset, carry_step, upper_weights, lower_weights, half_step, shift=0.0):
    offsets = code_offsets(reset_offset, carry_step, upper_weights, lower_weights)
    code = search(offsets, half_step, shift)
    return code, offsets[code]


def monte_carlo(parameters, seeds, seed=1):
    """Calibrated offsets of `seeds` parts drawn from measured spreads.

    parameters maps reset_offset, carry_step, half_step and shift to a (mean, sigma) pair, and
    upper_weights and lower_weights to one pair a bit. Each is drawn independently and normally.
    """
    if seeds < 1:
        raise ValueError("at least one seed is needed")
    generator = np.random.default_rng(seed)
    try:
        scalars = {name: np.asarray(parameters[name], dtype=float) for name in SCALARS}
        vectors = {name: np.asarray(parameters[name], dtype=float) for name in ("upper_weights", "lower_weights")}
    except KeyError as missing:
        raise ValueError(f"no spread for {missing.args[0]}") from None
    if any(value.shape != (2,) for value in scalars.values()) or any(value.shape != (BITS - 1, 2) for value in vectors.values()):
        raise ValueError("each spread is a (mean, sigma) pair")
    residuals = np.empty(seeds)
    codes = np.empty(seeds, dtype=int)
    for index in range(seeds):
        drawn = {name: generator.normal(value[0], value[1]) for name, value in scalars.items()}
        upper = generator.normal(vectors["upper_weights"][:, 0], vectors["upper_weights"][:, 1])
        lower = generator.normal(vectors["lower_weights"][:, 0], vectors["lower_weights"][:, 1])
        codes[index], residuals[index] = calibrate(drawn["reset_offset"], drawn["carry_step"], upper, lower,
                                                   drawn["half_step"], drawn["shift"])
    return codes, residuals
