import numpy as np
import pytest

from model.measure import bandwidth, best_fit_deviation, phase_margin, plateau_offset, rms_noise


# BANDWIDTH
def test_bandwidth_single_pole():
    freq = np.logspace(3, 9, 601)
    response = 40e3 / (1 + 1j * freq / 2.2e6)
    assert bandwidth(freq, np.abs(response)) == pytest.approx(2.2e6, rel=2e-3)


def test_bandwidth_two_poles():
    # two equal poles fall 3 dB at p * sqrt(sqrt(2) - 1)
    freq = np.logspace(3, 9, 1201)
    response = 1 / (1 + 1j * freq / 3e6) ** 2
    assert bandwidth(freq, np.abs(response)) == pytest.approx(3e6 * np.sqrt(np.sqrt(2) - 1), rel=2e-3)


def test_bandwidth_needs_a_roll_off():
    freq = np.logspace(3, 5, 21)
    with pytest.raises(ValueError):
        bandwidth(freq, np.ones_like(freq))


@pytest.mark.parametrize("freq, magnitude", [
    ([], []),
    ([1e3, 1e4, 1e5], [1.0, 0.5]),
    ([1e3, np.nan, 1e5], [1.0, 0.9, 0.1]),
    ([1e5, 1e4, 1e3], [1.0, 0.9, 0.1]),
    (["a", "b", "c"], [1.0, 0.9, 0.1]),
])
def test_bandwidth_rejects_bad_input(freq, magnitude):
    with pytest.raises(ValueError):
        bandwidth(freq, magnitude)


# PHASE MARGIN
def test_phase_margin_integrator():
    freq = np.logspace(4, 8, 401)
    loop = 1e6 / (1j * freq)
    assert phase_margin(freq, loop) == pytest.approx(90.0, abs=0.05)


def test_phase_margin_second_pole_at_unity():
    # T = wu/s / (1 + s/wu) crosses at x^2 = (sqrt(5) - 1)/2 of wu
    unity = 1e6
    freq = np.logspace(4, 8, 4001)
    loop = unity / (1j * freq) / (1 + 1j * freq / unity)
    crossing = np.sqrt((np.sqrt(5) - 1) / 2)
    expected = 90.0 - np.degrees(np.arctan(crossing))
    assert expected == pytest.approx(51.83, abs=0.01)
    assert phase_margin(freq, loop) == pytest.approx(expected, abs=0.05)


def test_phase_margin_never_crossing():
    freq = np.logspace(3, 5, 21)
    with pytest.raises(ValueError):
        phase_margin(freq, 10 * np.ones_like(freq, dtype=complex))


def test_phase_margin_rejects_short_vector():
    with pytest.raises(ValueError):
        phase_margin(np.logspace(3, 5, 21), np.ones(20, dtype=complex))


# BEST-FIT DEVIATION
# The deviations below sum to zero and are orthogonal to x, so the line fits exactly and the answer
# is the largest deviation. The worst is negative in one order and positive in the other.
X = np.arange(5.0)
DEVIATION = np.array([2.0, -1.0, -3.0, 1.0, 1.0]) * 1e-4


@pytest.mark.parametrize("deviation", [DEVIATION, -DEVIATION, DEVIATION[::-1], -DEVIATION[::-1]])
def test_best_fit_deviation(deviation):
    y = 1.0 - 0.04 * X + deviation
    assert best_fit_deviation(X, y) == pytest.approx(3e-4, rel=1e-6)


def test_best_fit_deviation_of_a_line():
    assert best_fit_deviation(X, 3 * X - 2) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("x, y", [(X[:2], X[:2]), (np.ones(5), X), (X, X[:4]), (X, [0, 1, np.inf, 3, 4])])
def test_best_fit_deviation_rejects_bad_input(x, y):
    with pytest.raises(ValueError):
        best_fit_deviation(x, y)


# OFFSET FROM A PLATEAU
def test_plateau_offset_picks_its_window():
    time = np.linspace(0, 2e-6, 2001)
    reference = np.full_like(time, 1.0)
    signal = np.where(time < 1e-6, 1.0 + 5e-3, 1.0 - 2e-4)
    assert plateau_offset(time, signal, reference, 1.2e-6, 2e-6) == pytest.approx(-2e-4, rel=1e-9)
    assert plateau_offset(time, signal, reference, 0.0, 0.8e-6) == pytest.approx(5e-3, rel=1e-9)
    assert plateau_offset(time, reference, signal, 1.2e-6, 2e-6) == pytest.approx(2e-4, rel=1e-9)


def test_plateau_offset_weights_by_time():
    # a long step at 1 mV and a short one at 0 count by their lengths, not their samples
    time = np.array([0.0, 0.9, 0.9 + 1e-9, 0.91, 1.0])
    signal = np.array([1e-3, 1e-3, 0.0, 0.0, 0.0])
    average = plateau_offset(time, signal, np.zeros(5), 0.0, 0.9)
    assert average == pytest.approx(1e-3, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(2.0, 1.0), (5.0, 6.0), (1.0, 1.0)])
def test_plateau_offset_rejects_empty_window(start, stop):
    time = np.linspace(0, 2, 21)
    with pytest.raises(ValueError):
        plateau_offset(time, time, time, start, stop)


def test_plateau_offset_rejects_garbled_input():
    with pytest.raises(ValueError):
        plateau_offset([0, 1, 2], [1, 1], [0, 0, 0], 0, 2)
    with pytest.raises(ValueError):
        plateau_offset([0, 2, 1], [1, 1, 1], [0, 0, 0], 0, 2)


# RMS NOISE FROM A DENSITY
FREQ = np.logspace(2, 7, 101)


def test_rms_noise_white():
    density = np.full_like(FREQ, 0.64e-9 / np.sqrt(999e3))
    assert rms_noise(FREQ, density, 1e3, 1e6) == pytest.approx(0.64e-9, rel=1e-9)


def test_rms_noise_flicker():
    # K/f integrates to K ln(f_high/f_low)
    k = 1e-20
    assert rms_noise(FREQ, np.sqrt(k / FREQ), 1e3, 1e6) == pytest.approx(np.sqrt(k * np.log(1e3)), rel=1e-9)


def test_rms_noise_band_edges_between_points():
    density = np.full_like(FREQ, 1e-12)
    assert rms_noise(FREQ, density, 1.5e3, 7.7e5) == pytest.approx(1e-12 * np.sqrt(7.7e5 - 1.5e3), rel=1e-9)


@pytest.mark.parametrize("freq, density, low, high", [
    (FREQ, np.full_like(FREQ, 1e-12), 10.0, 1e6),
    (FREQ, np.full_like(FREQ, 1e-12), 1e6, 1e3),
    (FREQ, -np.full_like(FREQ, 1e-12), 1e3, 1e6),
    (FREQ, np.full(100, 1e-12), 1e3, 1e6),
    (FREQ[::-1], np.full_like(FREQ, 1e-12), 1e3, 1e6),
])
def test_rms_noise_rejects_bad_input(freq, density, low, high):
    with pytest.raises(ValueError):
        rms_noise(freq, density, low, high)
