import numpy as np
import pytest

from model import channel

STEP = 0.28e-3
IDEAL = STEP * 2.0 ** np.arange(6)


def ideal(offset):
    return channel.code_offsets(offset, STEP, IDEAL, IDEAL)


# DAC FROM BIT WEIGHTS
def test_code_offsets_ideal_dac():
    offsets = ideal(1e-3)
    assert offsets[64] == pytest.approx(1e-3)
    assert offsets[0] == pytest.approx(1e-3 - 64 * STEP)
    assert offsets[127] == pytest.approx(1e-3 + 63 * STEP)
    assert np.allclose(np.diff(offsets), STEP)


def test_code_offsets_keep_the_carry():
    offsets = channel.code_offsets(0.0, 1.3 * STEP, IDEAL, IDEAL)
    steps = np.diff(offsets)
    assert steps[63] == pytest.approx(1.3 * STEP)
    assert np.allclose(np.delete(steps, 63), STEP)
    assert channel.dnl(offsets)[63] == pytest.approx(1.3 * STEP / ((offsets[-1] - offsets[0]) / 127) - 1)


@pytest.mark.parametrize("upper, lower", [(IDEAL[:5], IDEAL), (IDEAL, np.append(IDEAL[:5], np.nan))])
def test_code_offsets_reject_bad_weights(upper, lower):
    with pytest.raises(ValueError):
        channel.code_offsets(0.0, STEP, upper, lower)


# SEARCH
@pytest.mark.parametrize("untrimmed, code", [(5e-3, 46), (-5e-3, 82), (0.0, 64), (0.1e-3, 64), (0.2e-3, 63)])
def test_search_rounds(untrimmed, code):
    assert channel.search(ideal(untrimmed), -STEP / 2) == code


def test_search_residual_within_half_step():
    for untrimmed in np.linspace(-12e-3, 12e-3, 2001):
        code, residual = channel.calibrate(untrimmed, STEP, IDEAL, IDEAL, -STEP / 2)
        assert -STEP / 2 - 1e-12 <= residual <= STEP / 2 + 1e-12


def test_search_without_half_step_truncates():
    # with no half step the search ends one-sided, below zero
    for untrimmed in np.linspace(-5e-3, 5e-3, 101):
        code, residual = channel.calibrate(untrimmed, STEP, IDEAL, IDEAL, 0.0)
        assert -STEP < residual <= 0


@pytest.mark.parametrize("shift, code", [(0.0, 64), (0.1e-3, 64), (0.2e-3, 65), (-0.2e-3, 63)])
def test_search_threshold_shift(shift, code):
    # untrimmed 0.05 mV: the shift moves the threshold up from half a step
    assert channel.search(ideal(0.05e-3), -STEP / 2, shift) == code


def test_search_shift_offsets_the_residual():
    shift = 0.1e-3
    for untrimmed in np.linspace(-5e-3, 5e-3, 501):
        code, residual = channel.calibrate(untrimmed, STEP, IDEAL, IDEAL, -STEP / 2, shift)
        assert -STEP / 2 + shift - 1e-12 <= residual <= STEP / 2 + shift + 1e-12


# DECISION SHIFT
TRIALS = np.array([-0.3e-3, 0.3e-3, 0.05e-3, -0.1e-3])


def test_decision_shift_is_zero_with_the_half_step_alone():
    gain, threshold, shift = channel.decision_shift(TRIALS, 600 * (TRIALS - STEP / 2), 0.0, -STEP / 2)
    assert gain == pytest.approx(600)
    assert threshold == pytest.approx(STEP / 2)
    assert shift == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_decision_shift_of_a_kick(order):
    # 120 mV below at the strobe keeps trials up to 0.2 mV higher at 600 V/V
    strobe = 600 * (TRIALS - STEP / 2) - 0.12
    shift = channel.decision_shift(TRIALS[order], strobe[order], 0.0, -STEP / 2)[2]
    assert shift == pytest.approx(0.2e-3)


@pytest.mark.parametrize("level, shift", [(6e-3, 10e-6), (-6e-3, -10e-6)])
def test_decision_shift_of_the_latch(level, shift):
    assert channel.decision_shift(TRIALS, 600 * (TRIALS - STEP / 2), level, -STEP / 2)[2] == pytest.approx(shift)


@pytest.mark.parametrize("level, half_step", [(np.nan, -STEP / 2), (0.0, np.inf)])
def test_decision_shift_rejects_bad_levels(level, half_step):
    with pytest.raises(ValueError):
        channel.decision_shift(TRIALS, 600 * TRIALS, level, half_step)


@pytest.mark.parametrize("untrimmed, code", [(40e-3, 0), (-40e-3, 127)])
def test_search_stops_at_the_ends(untrimmed, code):
    assert channel.search(ideal(untrimmed), -STEP / 2) == code


def test_search_rejects_short_table():
    with pytest.raises(ValueError):
        channel.search(np.zeros(64), 0.0)


# OUTPUT AND NOISE
def test_output():
    vref, residual, current, rf, gain = 1.0, 0.1e-3, 7.5e-6, 40e3, 1e4
    expected = 1.0 + 0.1e-3 - 0.3 * 1e4 / (1 + 1e4)
    assert channel.output(vref, residual, current, rf, gain) == pytest.approx(expected, abs=1e-12)
    assert channel.output(vref, residual, current, rf, gain) < channel.output(vref, residual, 0.0, rf, gain)


@pytest.mark.parametrize("rf, gain", [(0.0, 1e4), (40e3, -1.0)])
def test_output_rejects_bad_parameters(rf, gain):
    with pytest.raises(ValueError):
        channel.output(1.0, 0.0, 7.5e-6, rf, gain)


def test_resistor_noise():
    # 4kT/R of 40 kOhm at 27 C over 1 kHz to 1 MHz is 0.64 nA
    assert channel.resistor_noise(40e3, 27.0) == pytest.approx(0.6434e-9, rel=1e-3)


# MONTE CARLO
def spread(untrimmed_sigma, weight_sigma):
    return {
        "reset_offset": (0.0, untrimmed_sigma),
        "carry_step": (STEP, weight_sigma * STEP),
        "half_step": (-STEP / 2, 0.0),
        "shift": (0.0, 0.0),
        "upper_weights": np.column_stack((IDEAL, weight_sigma * IDEAL)),
        "lower_weights": np.column_stack((IDEAL, weight_sigma * IDEAL)),
    }


def test_monte_carlo_ideal_dac_stays_within_half_step():
    codes, residuals = channel.monte_carlo(spread(2e-3, 0.0), 500, seed=3)
    assert np.all(np.abs(residuals) <= STEP / 2 + 1e-12)
    assert np.std(codes) > 3


def test_monte_carlo_repeats_with_its_seed():
    first = channel.monte_carlo(spread(2e-3, 0.05), 50, seed=7)[1]
    second = channel.monte_carlo(spread(2e-3, 0.05), 50, seed=7)[1]
    assert np.array_equal(first, second)


def test_monte_carlo_carries_the_shift():
    parameters = spread(2e-3, 0.0)
    parameters["shift"] = (0.1e-3, 0.0)
    residuals = channel.monte_carlo(parameters, 500, seed=3)[1]
    assert residuals.mean() == pytest.approx(0.1e-3, abs=0.02e-3)


def test_monte_carlo_needs_every_spread():
    parameters = spread(2e-3, 0.0)
    del parameters["carry_step"]
    with pytest.raises(ValueError):
        channel.monte_carlo(parameters, 10)
