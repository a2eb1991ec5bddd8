import numpy as np
import pytest

from model.measure import mean_and_sigma, rising_edges, sample_at, zero_crossing


# EDGES AND SAMPLES
def clock(period=1e-6, cycles=4, points=2001, vdd=1.8):
    time = np.linspace(0, cycles * period, points)
    return time, vdd * ((time % period) >= period / 2)


def test_rising_edges_of_a_clock():
    time, signal = clock()
    edges = rising_edges(time, signal, 0.9)
    assert edges == pytest.approx([0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6], abs=2e-9)


def test_rising_edges_skip_falling_ones():
    time = np.linspace(0, 1, 101)
    signal = 1 - time
    assert rising_edges(time, signal, 0.5).size == 0
    assert rising_edges(time, time, 0.25) == pytest.approx([0.25])


@pytest.mark.parametrize("time, signal", [([0, 1, 2], [0, 1]), ([0, 2, 1], [0, 1, 2]), ([0, np.nan, 2], [0, 1, 2])])
def test_rising_edges_reject_garbled_input(time, signal):
    with pytest.raises(ValueError):
        rising_edges(time, signal, 0.5)


def test_sample_at_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 10.0, -10.0])
    assert sample_at(time, signal, [0.5, 1.5]) == pytest.approx([5.0, 0.0])


@pytest.mark.parametrize("times", [[2.5], [-0.1], [], [np.nan]])
def test_sample_at_rejects_times_outside(times):
    with pytest.raises(ValueError):
        sample_at([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], times)


# DECIDE THRESHOLD
def test_zero_crossing_of_a_shifted_line():
    # 420 V/V at the strobe with -45 mV of kick gives a threshold of +0.107 mV
    static = np.array([-0.4e-3, -0.2e-3, 0.0, 0.2e-3, 0.4e-3])
    slope, threshold = zero_crossing(static, 420 * static - 45e-3)
    assert slope == pytest.approx(420)
    assert threshold == pytest.approx(45e-3 / 420, rel=1e-9)


def test_zero_crossing_sign_follows_the_kick():
    static = np.array([-0.2e-3, 0.0, 0.2e-3])
    assert zero_crossing(static, 400 * static + 20e-3)[1] == pytest.approx(-50e-6)
    assert zero_crossing(static, 400 * static - 20e-3)[1] == pytest.approx(50e-6)


def test_zero_crossing_leaves_out_saturated_points():
    static = np.array([-3e-3, -0.2e-3, 0.0, 0.2e-3, 3e-3])
    strobe = np.array([-0.9, -0.08, 0.0, 0.08, 0.8])
    slope, threshold = zero_crossing(static, strobe)
    assert slope == pytest.approx(400)
    assert threshold == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("static, strobe", [
    ([0.0, 1e-4], [0.9, 1.0]),
    ([1e-4, 1e-4, 1e-4], [0.0, 0.1, 0.2]),
    ([0.0, 1e-4, 2e-4], [0.1, 0.0, -0.1]),
    ([0.0, 1e-4], [0.1]),
    ([0.0, "x"], [0.1, 0.2]),
])
def test_zero_crossing_rejects_bad_input(static, strobe):
    with pytest.raises(ValueError):
        zero_crossing(static, strobe)


# DISTRIBUTIONS
def test_mean_and_sigma():
    mean, sigma = mean_and_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(np.sqrt(5 / 3))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, np.inf]])
def test_mean_and_sigma_rejects_short_or_bad_input(values):
    with pytest.raises(ValueError):
        mean_and_sigma(values)
