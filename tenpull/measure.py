import math

import numpy as np


def _axis(name, values):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.size < 2:
        raise ValueError(f"{name} must be a 1-D array of at least two points")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{name} contains NaN or infinity")
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return axis


def _trace(name, values, length, dtype=float):
    trace = np.asarray(values, dtype=dtype)
    if trace.shape != (length,):
        raise ValueError(f"{name} has shape {trace.shape}, expected ({length},)")
    if not np.all(np.isfinite(trace)):
        raise ValueError(f"{name} contains NaN or infinity")
    return trace


def _window(t, t_from, t_to):
    t_from, t_to = float(t_from), float(t_to)
    if not t_from < t_to:
        raise ValueError(f"window start {t_from!r} is not before its end {t_to!r}")

    # a window edge computed from a clock period can miss the simulated stop
    # time by rounding, so an overshoot of a part per billion is clipped
    slack = 1e-9 * (t[-1] - t[0])
    if t_from < t[0] - slack or t_to > t[-1] + slack:
        raise ValueError(
            f"window {t_from!r} to {t_to!r} is not covered by data "
            f"from {float(t[0])!r} to {float(t[-1])!r}"
        )
    return max(t_from, float(t[0])), min(t_to, float(t[-1]))


def _clip(t, v, t_from, t_to):
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.concatenate(([np.interp(t_from, t, v)], v[inside], [np.interp(t_to, t, v)]))
    return times, values


def _label_values(name, results):
    if not results:
        raise ValueError(f"{name} is empty")
    values = {label: float(value) for label, value in results.items()}
    bad = [label for label, value in values.items() if math.isnan(value)]
    if bad:
        raise ValueError(f"{name} has NaN for {', '.join(map(str, bad))}")
    return values


def _paired(measured, ideal):
    measured = _label_values("measured", measured)
    ideal = _label_values("ideal", ideal)
    if measured.keys() != ideal.keys():
        extra = sorted(map(str, measured.keys() ^ ideal.keys()))
        raise ValueError(f"measured and ideal labels differ ({', '.join(extra)})")
    return measured, ideal


def sample(t, v, at):
    """Value of v at the times in at, linearly interpolated."""
    t = _axis("time axis", t)
    v = _trace("v", v, t.size)
    at_array = np.asarray(at, dtype=float)
    if not np.all(np.isfinite(at_array)):
        raise ValueError("sample time is NaN or infinite")
    slack = 1e-9 * (t[-1] - t[0])
    if np.any(at_array < t[0] - slack) or np.any(at_array > t[-1] + slack):
        raise ValueError(
            f"sample time outside the data, which runs from {float(t[0])!r} to {float(t[-1])!r}"
        )

    values = np.interp(at_array, t, v)
    return float(values) if values.ndim == 0 else values


def stays_within(t, v, target, tol, t_from, t_to):
    """Earliest time in [t_from, t_to] from which v stays within target +- tol."""
    t = _axis("time axis", t)
    v = _trace("v", v, t.size)
    if not tol > 0:
        raise ValueError(f"tolerance must be positive, got {tol!r}")
    t_from, t_to = _window(t, t_from, t_to)

    times, values = _clip(t, v, t_from, t_to)
    deviation = values - target
    outside = np.abs(deviation) > tol
    if outside[-1]:
        raise ValueError(
            f"v is {float(values[-1])!r} at {t_to!r}, outside {target!r} +- {tol!r}"
        )
    if not outside.any():
        return float(t_from)

    # the last excursion leaves the band through the edge it sat beyond
    last = int(np.flatnonzero(outside)[-1])
    edge = tol if deviation[last] > 0 else -tol
    fraction = (edge - deviation[last]) / (deviation[last + 1] - deviation[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def settle_time(t, v, t_step, final, tol, t_to):
    """Time from the step edge at t_step until v stays within final +- tol."""
    return stays_within(t, v, final, tol, t_step, t_to) - t_step


def first_settled(values, target, tol):
    """Index of the first element after which all lie within target +- tol."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("values must be a non-empty 1-D sequence")
    if np.any(np.isnan(values)):
        raise ValueError("values contain NaN")
    if not tol >= 0:
        raise ValueError(f"tolerance must not be negative, got {tol!r}")

    outside = np.abs(values - target) > tol
    if outside[-1]:
        raise ValueError(f"last value {float(values[-1])!r} is outside {target!r} +- {tol!r}")
    if not outside.any():
        return 0
    return int(np.flatnonzero(outside)[-1]) + 1


def worst(results, larger_is_worse=True):
    """Label and value of the worst result, the largest unless larger_is_worse is false."""
    values = _label_values("results", results)
    pick = max if larger_is_worse else min
    label = pick(values, key=values.get)
    return label, values[label]


def max_error(measured, ideal):
    """Label and absolute error of the result farthest from its ideal value."""
    measured, ideal = _paired(measured, ideal)

    errors = {label: abs(measured[label] - ideal[label]) for label in measured}
    label = max(errors, key=errors.get)
    return label, errors[label]


def line_fit(measured, ideal):
    """Offset, gain error and largest deviation of a least-squares line through measured against ideal.

    The line is measured = (1 + gain error) * ideal + offset, so the offset is in the
    units of measured and the gain error is a fraction.
    """
    measured, ideal = _paired(measured, ideal)
    if len(measured) < 3:
        raise ValueError(f"a line needs at least three points, got {len(measured)}")

    labels = list(measured)
    x = np.array([ideal[label] for label in labels])
    y = np.array([measured[label] for label in labels])
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise ValueError("measured or ideal contains infinity")
    if np.ptp(x) == 0:
        raise ValueError("ideal values are all equal, so no slope can be fitted")

    slope, offset = np.polyfit(x, y, 1)
    deviation = np.abs(y - (slope * x + offset))
    return float(offset), float(slope - 1), float(deviation.max())


def loop_gain_middlebrook(tv, ti):
    """Return ratio from Middlebrook's voltage and current injection results."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise ValueError(f"tv and ti differ in shape ({tv.shape} and {ti.shape})")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise ValueError("tv or ti contains NaN or infinity")

    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise ValueError("tv + ti + 2 is zero, so the return ratio is undefined")
    return (tv * ti - 1) / denominator


def phase_margin(freq, T, open_loop_unstable=False):
    """Unity-gain frequency and phase margin in degrees of the return ratio T.

    A loop opened inside a stronger positive loop (a CMFB loop broken while
    CF still closes the common mode) has a return ratio that starts on the
    negative real axis beyond -1. With open_loop_unstable its margin is the
    angle between T and -1 at the crossover.
    """
    freq = _axis("frequency axis", freq)
    if freq[0] <= 0:
        raise ValueError("frequency axis must be positive")
    T = _trace("T", T, freq.size, complex)

    start = f"T is {complex(T[0])!r} at {float(freq[0])!r} Hz"
    if open_loop_unstable and T[0].real >= 0:
        raise ValueError(f"{start}, not negative at low frequency")
    if T[0].real < 0 and not open_loop_unstable:
        raise ValueError(f"{start}, negative at low frequency, so the loop has positive feedback")
    if T[0].real == 0:
        raise ValueError(f"{start}, not positive at low frequency")

    magnitude = np.abs(T)
    if magnitude[0] < 1:
        raise ValueError(f"{start}, so |T| is already below 1")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise ValueError(f"|T| never falls below 1 up to {float(freq[-1])!r} Hz")

    # interpolate in dB against log frequency, where a pole is a straight line
    upper = int(below[0])
    lower = upper - 1
    gain_db = 20 * np.log10(magnitude[lower : upper + 1])
    log_freq = np.log10(freq[lower : upper + 1])
    fraction = gain_db[0] / (gain_db[0] - gain_db[1])
    crossover = 10 ** (log_freq[0] + fraction * (log_freq[1] - log_freq[0]))

    phase = np.degrees(np.unwrap(np.angle(T)))
    phase_at = phase[lower] + fraction * (phase[upper] - phase[lower])
    if open_loop_unstable:
        wrapped = (phase_at + 180) % 360 - 180
        return float(crossover), float(180 - abs(wrapped))
    return float(crossover), float(180 + phase_at)


def gain_db(freq, gain):
    """Magnitude in dB of a gain at the lowest frequency."""
    freq = _axis("frequency axis", freq)
    gain = _trace("gain", gain, freq.size, complex)
    if gain[0] == 0:
        raise ValueError("gain is zero at the lowest frequency")
    return float(20 * np.log10(abs(gain[0])))


def low_frequency_gain(freq, T):
    """Signed real part of T at the lowest frequency."""
    freq = _axis("frequency axis", freq)
    T = _trace("T", T, freq.size, complex)
    if abs(T[0].imag) > 0.01 * abs(T[0]):
        raise ValueError(
            f"T is {complex(T[0])!r} at {float(freq[0])!r} Hz, not real, "
            "so the sweep must start lower"
        )
    return float(T[0].real)


def mean_power(t, v, i, t_from, t_to):
    """Mean power delivered, as -v*i because ngspice's i(vdd) flows into the positive terminal."""
    t = _axis("time axis", t)
    if np.ndim(v) == 0:
        v = np.full(t.size, float(v))
    v = _trace("v", v, t.size)
    i = _trace("i", i, t.size)
    return window_mean(t, -v * i, t_from, t_to)


def window_mean(t, v, t_from, t_to):
    """Time average of v over [t_from, t_to], the trace taken as linear between points."""
    t = _axis("time axis", t)
    v = _trace("v", v, t.size)
    start, stop = _window(t, t_from, t_to)
    times, values = _clip(t, v, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def noise_rms(freq, density):
    """RMS noise from a spectral density in V/sqrt(Hz), integrated over linear frequency."""
    freq = _axis("frequency axis", freq)
    density = _trace("density", density, freq.size)
    return float(np.sqrt(np.trapezoid(density**2, freq)))
