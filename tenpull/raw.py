from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawError(Exception):
    pass


AXES = ("time", "frequency")


def load(path, names, plot=None):
    """Read traces from an ngspice binary raw file into numpy arrays.

    Names are matched without regard to case and the returned dict is keyed
    by the names as given. Transient and operating-point traces are real, and
    every .ac trace except the frequency axis is complex. Where the file holds
    several plots, the one that contains every requested name is used, or the
    one whose plot name (for example "AC Analysis") is given as plot.
    """
    path = Path(path)
    names = list(names)

    if not path.is_file():
        raise RawError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise RawError(f"{path}: file is empty")
    if not names:
        raise RawError(f"{path}: no trace requested")

    # spicelib raises several exception types on a garbled header
    try:
        raw = RawRead(path, verbose=False)
    except Exception as error:
        raise RawError(f"{path}: not a readable raw file ({error})") from error

    # a file that is not raw at all reads as zero plots
    if raw.get_nr_plots() == 0:
        raise RawError(f"{path}: no plot found, so this is not a raw file")

    chosen = _choose_plot(path, raw.plots, names, plot)
    available = {name.lower(): name for name in chosen.get_trace_names()}
    missing = [name for name in names if name.lower() not in available]
    if missing:
        raise RawError(
            f"{path}: trace {', '.join(missing)} not found in "
            f"{chosen.get_plot_name()} (it has {', '.join(chosen.get_trace_names())})"
        )

    traces = {}
    for name in names:
        wave = _wave(path, chosen, available[name.lower()])

        # ngspice leaves the imaginary part of the frequency axis unset
        if name.lower() == "frequency":
            wave = wave.real.astype(float)
        elif name.lower() == "time":
            wave = np.abs(wave.real).astype(float)

        if wave.size == 0:
            raise RawError(f"{path}: trace {name} holds no points")
        if not np.all(np.isfinite(wave)):
            raise RawError(f"{path}: trace {name} contains NaN or infinity")
        traces[name] = wave

    lengths = {name: wave.size for name, wave in traces.items()}
    if len(set(lengths.values())) > 1:
        raise RawError(f"{path}: traces differ in length {lengths}")

    # the axis is checked even where it was not requested
    axis_name = chosen.get_trace_names()[0]
    if axis_name.lower() in AXES:
        axis = np.abs(_wave(path, chosen, axis_name).real)
        if not np.all(np.isfinite(axis)):
            raise RawError(f"{path}: {axis_name} axis contains NaN or infinity")
        steps = np.diff(axis)
        if np.any(steps <= 0):
            index = int(np.argmax(steps <= 0))
            raise RawError(
                f"{path}: {axis_name} axis is not strictly increasing "
                f"at point {index + 1} ({float(axis[index])!r} then {float(axis[index + 1])!r})"
            )

    return traces


def _wave(path, plot, name):
    # spicelib reads the data section lazily, so a short file fails here
    try:
        return np.array(plot.get_trace(name).get_wave(0))
    except Exception as error:
        raise RawError(f"{path}: cannot read trace {name} ({error})") from error


def _choose_plot(path, plots, names, plot):
    if plot is not None:
        matches = [item for item in plots if item.get_plot_name().lower() == plot.lower()]
        if len(matches) != 1:
            found = ", ".join(item.get_plot_name() for item in plots)
            raise RawError(f"{path}: expected one plot named {plot}, the file has {found}")
        return matches[0]

    if len(plots) == 1:
        return plots[0]

    wanted = {name.lower() for name in names}
    matches = [
        item for item in plots
        if wanted <= {trace.lower() for trace in item.get_trace_names()}
    ]
    found = ", ".join(item.get_plot_name() for item in plots)
    if not matches:
        raise RawError(f"{path}: no plot holds every trace of {names} (plots: {found})")
    if len(matches) > 1:
        raise RawError(
            f"{path}: several plots hold {names} (plots: {found}), "
            "so request the axis too or name the plot"
        )
    return matches[0]
