import math

import numpy as np
import pytest
from scipy.special import lambertw

from tenpull import measure

TAU = 2e-9
TOL = 1e-3


def time_axis(end, points=4000):
    # irregular steps, as ngspice gives
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5, 1.5, points)
    t = np.concatenate(([0.0], np.cumsum(steps) * end / steps.sum()))
    t[-1] = end
    return t


def critical_step(t, t_step, start, final):
    elapsed = np.clip(t - t_step, 0, None) / TAU
    return start + (final - start) * (1 - (1 + elapsed) * np.exp(-elapsed))


def critical_settling(tol):
    return (-1 - lambertw(-tol / math.e, -1).real) * TAU


# settling


@pytest.mark.parametrize("start, final", [(0.0, 1.0), (0.5, -0.5)])
def test_settle_time_critical_step(start, final):
    t = time_axis(60e-9)
    v = critical_step(t, 5e-9, start, final)
    band = TOL * abs(final - start)

    settled = measure.settle_time(t, v, 5e-9, final, band, 60e-9)
    assert settled == pytest.approx(critical_settling(TOL), rel=0.01)


def test_settle_time_from_later_edge():
    t = time_axis(100e-9)
    v = np.where(t < 50e-9, critical_step(t, 5e-9, 0.0, 1.0), critical_step(t, 50e-9, 1.0, -1.0))

    settled = measure.settle_time(t, v, 50e-9, -1.0, 2 * TOL, 100e-9)
    assert settled == pytest.approx(critical_settling(TOL), rel=0.01)


def test_settle_time_zero_when_inside():
    t = time_axis(10e-9)
    assert measure.settle_time(t, np.full(t.size, 1.0), 2e-9, 1.0, 1e-3, 10e-9) == 0


def test_stays_within_interpolates_both_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 0.5, 1.0, 1.0])
    assert measure.stays_within(t, v, 1.0, 0.25, 0.0, 4.0) == pytest.approx(2.5)
    assert measure.stays_within(t, 2 - v, 1.0, 0.25, 0.0, 4.0) == pytest.approx(2.5)
    assert measure.stays_within(t, v, 1.0, 0.25, 2.6, 4.0) == pytest.approx(2.6)


def test_stays_within_errors():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="outside"):
        measure.stays_within(t, t, 0.0, 0.1, 0.0, 1.0)
    with pytest.raises(ValueError, match="not covered"):
        measure.stays_within(t, 0 * t, 0.0, 0.1, 0.0, 1.5)


def test_first_settled():
    assert measure.first_settled([5.0, 3.0, 1.05, 0.95, 1.0], 1.0, 0.1) == 2
    assert measure.first_settled([1.0, 1.5, 1.0, 1.0], 1.0, 0.1) == 2
    assert measure.first_settled([1.0, 1.0], 1.0, 0.1) == 0
    with pytest.raises(ValueError, match="last value"):
        measure.first_settled([1.0, 1.0, 1.5], 1.0, 0.1)


def test_sample():
    t = np.array([0.0, 1e-9, 3e-9])
    v = np.array([0.0, 1.0, -1.0])
    assert measure.sample(t, v, 2e-9) == pytest.approx(0.0)
    np.testing.assert_allclose(measure.sample(t, v, [0.5e-9, 2.5e-9]), [0.5, -0.5])
    with pytest.raises(ValueError, match="outside"):
        measure.sample(t, v, 4e-9)


# corner results


@pytest.mark.parametrize(
    "results",
    [
        {"ss": 3.0, "tt": 1.0, "ff": 2.0},
        {"tt": 1.0, "ff": 2.0, "ss": 3.0},
    ],
)
def test_worst_both_orders(results):
    assert measure.worst(results) == ("ss", 3.0)
    assert measure.worst(results, larger_is_worse=False) == ("tt", 1.0)
    reversed_order = dict(reversed(list(results.items())))
    assert measure.worst(reversed_order) == ("ss", 3.0)
    assert measure.worst(reversed_order, larger_is_worse=False) == ("tt", 1.0)


def test_worst_errors():
    with pytest.raises(ValueError, match="empty"):
        measure.worst({})
    with pytest.raises(ValueError, match="NaN"):
        measure.worst({"tt": 1.0, "ss": math.nan})


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_max_error_both_orders(order):
    measured = {"a": 1.0, "b": 1.5}
    ideal = {"a": 1.1, "b": 2.0}
    label, error = measure.max_error(
        {key: measured[key] for key in order}, {key: ideal[key] for key in order}
    )
    assert label == "b" and error == pytest.approx(0.5)


def test_max_error_errors():
    with pytest.raises(ValueError, match="labels differ"):
        measure.max_error({"a": 1.0}, {"b": 1.0})
    with pytest.raises(ValueError, match="NaN"):
        measure.max_error({"a": math.nan}, {"a": 1.0})


def line_points(offset, gain_error, bump=0.0):
    """Points on a line at -1, 0 and +1 V, bent by bump, -2 bump and bump, which leave the fit alone."""
    ideal = {"minus": -1.0, "zero": 0.0, "plus": 1.0, "half": 0.5, "minus_half": -0.5}
    bend = {"minus": bump, "zero": -2 * bump, "plus": bump, "half": 0.0, "minus_half": 0.0}
    measured = {label: (1 + gain_error) * x + offset + bend[label] for label, x in ideal.items()}
    return measured, ideal


def test_line_fit_of_a_known_line():
    measured, ideal = line_points(4.1e-3, 1.3e-3)
    offset, gain_error, deviation = measure.line_fit(measured, ideal)
    assert offset == pytest.approx(4.1e-3, abs=1e-9)
    assert gain_error == pytest.approx(1.3e-3, abs=1e-9)
    assert deviation == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("bump", [0.35e-3, -0.35e-3])
def test_line_fit_deviation_in_both_orders(reverse, bump):
    measured, ideal = line_points(-2e-3, -0.5e-3, bump)
    if reverse:
        measured = dict(reversed(list(measured.items())))
    offset, gain_error, deviation = measure.line_fit(measured, ideal)
    assert offset == pytest.approx(-2e-3, abs=1e-9)
    assert gain_error == pytest.approx(-0.5e-3, abs=1e-9)
    assert deviation == pytest.approx(0.7e-3, abs=1e-9)


def test_line_fit_of_a_swapped_sign():
    measured, ideal = line_points(1e-3, 0.0)
    swapped = {label: -value for label, value in measured.items()}
    offset, gain_error, deviation = measure.line_fit(swapped, ideal)
    assert offset == pytest.approx(-1e-3, abs=1e-9)
    assert gain_error == pytest.approx(-2.0, abs=1e-9)


def test_line_fit_errors():
    measured, ideal = line_points(0.0, 0.0)
    with pytest.raises(ValueError, match="labels differ"):
        measure.line_fit(measured, ideal | {"extra": 0.2})
    with pytest.raises(ValueError, match="NaN"):
        measure.line_fit(measured | {"zero": math.nan}, ideal)
    with pytest.raises(ValueError, match="infinity"):
        measure.line_fit(measured | {"zero": math.inf}, ideal)
    with pytest.raises(ValueError, match="three points"):
        measure.line_fit({"a": 0.0, "b": 1.0}, {"a": 0.0, "b": 1.0})
    with pytest.raises(ValueError, match="all equal"):
        measure.line_fit(measured, {label: 0.5 for label in ideal})
    with pytest.raises(ValueError, match="empty"):
        measure.line_fit({}, {})


# loop gain


def two_pole(freq, gain, first, second):
    return gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def test_phase_margin_two_pole():
    gain, first, second = 1000.0, 1e3, 1e6
    freq = np.logspace(1, 9, 8 * 20 + 1)

    # |T| = 1 solves a quadratic in f squared
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    c = 1 - gain**2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))

    found, pm = measure.phase_margin(freq, two_pole(freq, gain, first, second))
    assert found == pytest.approx(crossover, rel=0.01)
    assert pm == pytest.approx(margin, abs=0.5)


def test_phase_margin_unwraps_past_180():
    freq = np.logspace(1, 7, 6 * 40 + 1)
    T = 1000 / (1 + 1j * freq / 1e3) ** 3
    crossover = 1e3 * math.sqrt(100 - 1)
    margin = 180 - 3 * math.degrees(math.atan(crossover / 1e3))

    found, pm = measure.phase_margin(freq, T)
    assert found == pytest.approx(crossover, rel=0.01)
    assert pm == pytest.approx(margin, abs=0.5) and pm < 0


def test_phase_margin_errors():
    freq = np.logspace(1, 9, 161)
    T = two_pole(freq, 1000.0, 1e3, 1e6)
    with pytest.raises(ValueError, match="positive feedback"):
        measure.phase_margin(freq, -T)
    with pytest.raises(ValueError, match="below 1"):
        measure.phase_margin(freq, T / 2000)
    with pytest.raises(ValueError, match="never falls"):
        measure.phase_margin(freq[:60], T[:60])


@pytest.mark.parametrize("ratio", [0.3, 2 - 1j])
def test_middlebrook_recovers_return_ratio(ratio):
    freq = np.logspace(1, 9, 81)
    T = two_pole(freq, 1000.0, 1e3, 1e6)
    tv = T * (1 + ratio) + ratio
    ti = T * (1 + 1 / ratio) + 1 / ratio
    np.testing.assert_allclose(measure.loop_gain_middlebrook(tv, ti), T, rtol=1e-9)


def test_gain_db():
    freq = np.logspace(0, 6, 61)
    gain = two_pole(freq, 4000.0, 1e3, 1e6)
    assert measure.gain_db(freq, gain) == pytest.approx(20 * math.log10(4000), abs=0.01)
    assert measure.gain_db(freq, -gain) == pytest.approx(20 * math.log10(4000), abs=0.01)
    with pytest.raises(ValueError, match="zero"):
        measure.gain_db(freq, 0 * gain)
    with pytest.raises(ValueError, match="NaN"):
        measure.gain_db(freq, np.full(freq.size, np.nan))


@pytest.mark.parametrize("gain", [0.4, -0.4])
def test_low_frequency_gain_keeps_sign(gain):
    freq = np.logspace(0, 6, 61)
    T = gain / (1 + 1j * freq / 1e5)
    assert measure.low_frequency_gain(freq, T) == pytest.approx(gain, rel=1e-6)
    with pytest.raises(ValueError, match="not real"):
        measure.low_frequency_gain(freq[40:], T[40:])


# power and noise


def test_mean_power_square_wave():
    # 1 mA for the first half of each 10 ns period, 3 mA for the second
    period, edge = 10e-9, 10e-12
    corners = []
    for start in np.arange(4) * period:
        corners += [start + edge, start + period / 2, start + period / 2 + edge, start + period]
    t = np.concatenate(([0.0], corners))
    drawn = np.interp(t % period, [0, edge, period / 2, period / 2 + edge, period], [3, 1, 1, 3, 3])
    i = -1e-3 * drawn

    assert measure.mean_power(t, 1.8, i, 0.0, 4 * period) == pytest.approx(3.6e-3, rel=1e-3)
    half = measure.mean_power(t, np.full(t.size, 1.8), i, 2e-9, 4e-9)
    assert half == pytest.approx(1.8e-3, rel=1e-9)
    with pytest.raises(ValueError, match="not covered"):
        measure.mean_power(t, 1.8, i, 0.0, 5 * period)


def test_noise_rms_flat_density():
    freq = np.logspace(0, 6, 61)
    density = np.full(freq.size, 10e-9)
    expected = 10e-9 * math.sqrt(freq[-1] - freq[0])
    assert measure.noise_rms(freq, density) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ValueError, match="at least two"):
        measure.noise_rms([], [])
    with pytest.raises(ValueError, match="not strictly increasing"):
        measure.noise_rms(freq[::-1], density)


def test_margin_of_a_loop_opened_inside_a_positive_loop():
    gain, pole = 5.4, 2 * np.pi * 1e6
    freq = np.logspace(3, 10, 701)
    s = 2j * np.pi * freq
    ratio = -gain / (1 - s / pole)
    crossover, margin = measure.phase_margin(freq, ratio, open_loop_unstable=True)
    assert crossover == pytest.approx(1e6 * np.sqrt(gain**2 - 1), rel=1e-2)
    assert margin == pytest.approx(np.degrees(np.arctan(np.sqrt(gain**2 - 1))), abs=0.2)
    with pytest.raises(ValueError):
        measure.phase_margin(freq, -ratio, open_loop_unstable=True)
    with pytest.raises(ValueError):
        measure.phase_margin(freq, ratio)


def test_window_mean_of_a_ramp_and_a_step():
    t = np.array([0.0, 10e-9, 30e-9, 40e-9])
    ramp = np.array([0.0, 1.0, 3.0, 4.0])
    assert measure.window_mean(t, ramp, 10e-9, 30e-9) == pytest.approx(2.0)
    assert measure.window_mean(t, ramp, 5e-9, 15e-9) == pytest.approx(1.0)
    step = np.array([0.0, 0.0, 2.0, 2.0])
    # a point between samples is read on the straight line between them
    assert measure.window_mean(t, step, 30e-9, 40e-9) == pytest.approx(2.0)
    assert measure.window_mean(t, step, 0.0, 40e-9) == pytest.approx(1.0)


def test_window_mean_outside_the_data_fails():
    t = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(ValueError):
        measure.window_mean(t, np.zeros(3), 1e-9, 3e-9)
    with pytest.raises(ValueError):
        measure.window_mean(t, np.zeros(3), 2e-9, 1e-9)
