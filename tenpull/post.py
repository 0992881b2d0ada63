"""Figures of the transient testbenches, printed as "name = value" lines.

Run after a testbench deck, in its run folder ($SIGNOFF_DIR), with the
corner and mode in the environment as signoff sets them.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from tenpull import measure, raw, schedule

HELD = ("v(xnext.tp)", "v(xnext.bp)", "v(xnext.tn)", "v(xnext.bn)")
LEVEL_SHIFTS = (
    ("v(xdut.xcore.xota.gp1p)", "v(xdut.sumn)"),
    ("v(xdut.xcore.xota.gp1n)", "v(xdut.sump)"),
    ("v(xdut.xcore.xota.gp2p)", "v(xdut.xcore.xota.x1p)"),
    ("v(xdut.xcore.xota.gp2n)", "v(xdut.xcore.xota.x1n)"),
    ("v(xdut.xcore.xota.gc1)", "v(xdut.cmfb1)"),
    ("v(xdut.xcore.xota.gc2)", "v(xdut.cmfb2)"),
)


class Run:
    def __init__(self, bench, folder=None, environ=None):
        environ = os.environ if environ is None else environ
        self.bench = bench
        self.folder = Path(folder or environ.get("SIGNOFF_DIR") or ".")
        self.mode = int(float(require(environ, "SIGNOFF_MODE")))
        self.vdd = float(require(environ, "SIGNOFF_VDD"))
        self.vref = float(require(environ, "SIGNOFF_VREFP")) - float(require(environ, "SIGNOFF_VREFN"))
        self.period = schedule.period(self.mode)
        self.timeline = schedule.timeline(bench)

    def load(self, names):
        return raw.load(self.folder / f"{self.bench}.raw", ("time",) + tuple(names))

    def at(self, time):
        return time.value(self.period)

    def measured(self):
        return [c for c in self.timeline if c.conversion is not None and c.conversion.label != "warmup"]


def require(environ, name):
    value = environ.get(name)
    if value in (None, ""):
        raise SystemExit(f"post: {name} is not set")
    return value


def held_values(run, data, cycles):
    """Residues as the next stage holds them, one for each cycle given."""
    times = np.array([run.at(schedule.held_time(run.timeline, c.index)) for c in cycles])
    tp, bp, tn, bn = (measure.sample(data["time"], data[name], times) for name in HELD)
    return (tp - bp) - (tn - bn)


def held_residues(run, data, cycles):
    labels = [c.conversion.label for c in cycles]
    if len(set(labels)) != len(labels):
        raise ValueError("held residues need one label for each cycle")
    return dict(zip(labels, held_values(run, data, cycles)))


def mean_power_mw(run, data, first, last):
    start = run.at(first.rise)
    stop = run.at(last.end)
    return 1e3 * measure.mean_power(data["time"], data["v(vdd)"], data["i(vsupply)"], start, stop)


def transfer(run):
    data = run.load(HELD)
    cycles = run.measured()
    held = held_residues(run, data, cycles)
    ideal = {c.conversion.label: schedule.ideal_residue(c.conversion.vin, c.conversion.code, run.vref) for c in cycles}
    label, error = measure.max_error(held, ideal)
    print(f"* worst level {label}: held {held[label]:.5f} V, ideal {ideal[label]:.5f} V")

    # the stage does not invert, and no held residue can leave the supply
    offset, gain_error, deviation = measure.line_fit(held, ideal)
    if not gain_error > -1:
        raise ValueError(f"held residues fall as their ideal rises (slope {1 + gain_error:.4g}), so the outputs are swapped")
    if not abs(offset) < run.vdd:
        raise ValueError(f"offset of the held residues is {offset:.4g} V, beyond the {run.vdd:g} V supply")
    return {
        "err_mv": 1e3 * error,
        "offset_mv": 1e3 * offset,
        "gain_error_pct": 100 * gain_error,
        "deviation_mv": 1e3 * deviation,
    }


def phase_edge(time, phase, threshold, after):
    index = np.nonzero((time[1:] >= after) & (phase[:-1] < threshold) & (phase[1:] >= threshold))[0]
    if index.size == 0:
        raise ValueError(f"phi2 never rises after {after * 1e9:.1f} ns")
    i = index[0]
    return time[i] + (threshold - phase[i]) * (time[i + 1] - time[i]) / (phase[i + 1] - phase[i])


SETTLE_BAND = 1e-3
STILL_FROM = 50
LEVEL_SHIFT_BAND = 0.05
RESIDUE_BAND = 1e-3
FUNCTION_LIMIT = 10e-3


def settle(run):
    data = run.load(("v(voutp)", "v(voutn)", "v(xdut.xcore.phi2)"))
    time = data["time"]
    residue = data["v(voutp)"] - data["v(voutn)"]
    phase = data["v(xdut.xcore.phi2)"]
    results = {}
    finals = {}
    for label in ("rise", "rise_same", "fall", "fall_same"):
        step = schedule.labelled(run.timeline, label)
        repeat = schedule.labelled(run.timeline, f"{label}_final")
        final = float(measure.sample(time, residue, run.at(repeat.end) - 2e-9))
        finals[label] = final
        print(f"* {label}: final {final:.5f} V")
        start = phase_edge(time, phase, run.vdd / 2, run.at(step.fall))

        # the window closes before the next stage releases its bottom plates
        close = run.at(step.end) - 1e-9
        if abs(measure.sample(time, residue, close) - final) > SETTLE_BAND:
            # an unsettled step is given its whole window, which is longer than
            # the settling limit of either mode
            settled = close - start
            print(f"* {label}: not settled within its own hold")
        else:
            settled = measure.settle_time(time, residue, start, final, SETTLE_BAND, close)
        results[label] = settled * 1e9
    label, worst = measure.worst(results)
    print(f"* worst step: {label}")

    memory = {name: abs(finals[name] - finals[f"{name}_same"]) for name in ("rise", "fall")}
    memory_label, memory_worst = measure.worst(memory)
    print(f"* largest memory: {memory_label}")
    return {"settle_ns": worst, "memory_mv": 1e3 * memory_worst} | {f"{key}_ns": value for key, value in results.items()}


def require_still(values, band, name, first=STILL_FROM):
    """Fail unless values move by less than a tenth of band from the first-th on (counted from 1)."""
    late = np.asarray(values)[first - 1:]
    if first < 1 or late.size < 2:
        raise ValueError(f"{name} has {len(values)} values, too few to end still from value {first}")
    movement = float(late.max() - late.min())
    if not movement < band / 10:
        raise ValueError(
            f"{name} moves by {movement:.4g} V over values {first} to {len(values)}, "
            f"not less than a tenth of its band of {band:.4g} V, so its last value is not final"
        )


def level_shifts(run, data, cycles):
    """Each level shift of LEVEL_SHIFTS, one value for each cycle given."""
    # averaged over the second half of each sample phase, after their refresh,
    # because a shift of 10 mV is read to tens of microvolts and a single point
    # lies between time steps of up to 16 ns
    windows = [(run.at(c.rise) + 0.5 * (run.at(c.fall) - run.at(c.rise)), run.at(c.fall) - 1e-9) for c in cycles]
    shifts = {}
    for gate, source in LEVEL_SHIFTS:
        difference = data[gate] - data[source]
        shifts[gate, source] = np.array([measure.window_mean(data["time"], difference, start, stop) for start, stop in windows])
    return shifts


def startup(run):
    names = sorted({node for pair in LEVEL_SHIFTS for node in pair})
    data = run.load(names + list(HELD))
    cycles = [c for c in run.timeline if c.conversion is not None]
    ls_first = 0
    for (gate, source), shift in level_shifts(run, data, cycles).items():
        final = shift[-1]
        band = LEVEL_SHIFT_BAND * abs(final)
        require_still(shift, band, f"level shift {gate} to {source}")
        ls_first = max(ls_first, measure.first_settled(shift, final, band))

    values = held_values(run, data, cycles)
    require_still(values, RESIDUE_BAND, "held residue")
    conversion = schedule.STARTUP_INPUT
    ideal = schedule.ideal_residue(conversion.vin, conversion.code, run.vref)
    print(f"* settled residue {values[-1]:.5f} V, ideal {ideal:.5f} V")
    if abs(values[-1] - ideal) > FUNCTION_LIMIT:
        raise ValueError(
            f"settled residue {values[-1]:.5f} V is {1e3 * abs(values[-1] - ideal):.2f} mV from its ideal "
            f"{ideal:.5f} V, beyond the {1e3 * FUNCTION_LIMIT:g} mV of the function limit"
        )
    res_first = max(
        measure.first_settled(values, values[-1], RESIDUE_BAND),
        measure.first_settled(values, ideal, FUNCTION_LIMIT),
    )
    return {"ls_cycles": ls_first + 1, "res_cycles": res_first + 1}


def clgain(run):
    data = run.load(HELD + ("v(vdd)", "i(vsupply)"))
    cycles = run.measured()
    held = held_residues(run, data, cycles)
    plus = schedule.labelled(run.timeline, "plus1").conversion
    minus = schedule.labelled(run.timeline, "minus1").conversion
    gain = (held["plus1"] - held["minus1"]) / (plus.vin - minus.vin)
    print(f"* gain {gain:.5f}")
    return {
        "gain_err_pct": 100 * abs(gain / 4 - 1),
        "power_mw": mean_power_mw(run, data, cycles[0], cycles[-1]),
    }


def power(run):
    data = run.load(("v(vdd)", "i(vsupply)"))
    cycles = run.measured()
    return {"power_mw": mean_power_mw(run, data, cycles[0], cycles[-1])}


CODE_BITS = ("v(code0)", "v(code1)", "v(code2)")
MODE_BAND = 1e-3
STILL_CONVERSIONS = 3


def logic_level(run, data, name, times):
    return measure.sample(data["time"], data[name], times) > run.vdd / 2


def settled_phase(run, cycles, values):
    """Conversions after a mode change until the residue stays within the band of
    the value it settles to, with that value judged against its ideal."""
    classes = [(c.conversion.vin, c.conversion.code) for c in cycles]
    deviation = np.zeros(len(cycles))
    for vin, code in set(classes):
        members = np.array([index for index, key in enumerate(classes) if key == (vin, code)])
        held = values[members]
        require_still(held, MODE_BAND, f"held residue of {vin:g} V at level {code}", len(held) - STILL_CONVERSIONS + 1)
        ideal = schedule.ideal_residue(vin, code, run.vref)
        if abs(held[-1] - ideal) > FUNCTION_LIMIT:
            raise ValueError(
                f"residue of {vin:g} V at level {code} settles at {held[-1]:.5f} V, "
                f"{1e3 * abs(held[-1] - ideal):.2f} mV from its ideal {ideal:.5f} V"
            )
        deviation[members] = held - held[-1]
    return measure.first_settled(deviation, 0.0, MODE_BAND) + 1


def modeswitch(run):
    first = run.timeline[0].conversion.mode
    if run.mode != first:
        raise ValueError(f"the run is in mode {run.mode}, and its schedule starts in mode {first}")
    data = run.load(HELD + ("v(ready)",) + CODE_BITS)
    cycles = [c for c in run.timeline if c.conversion is not None]
    times = np.array([run.at(schedule.held_time(run.timeline, c.index)) for c in cycles])
    values = held_values(run, data, cycles)

    # every conversion presented while ready is high must be right, its code too
    ready = logic_level(run, data, "v(ready)", times)
    code = sum((1 << bit) * logic_level(run, data, name, times) for bit, name in enumerate(CODE_BITS))
    ideal = np.array([schedule.ideal_residue(c.conversion.vin, c.conversion.code, run.vref) for c in cycles])
    levels = np.array([c.conversion.code for c in cycles])
    wrong = ready & ((np.abs(values - ideal) > FUNCTION_LIMIT) | (code != levels))
    for index in np.flatnonzero(wrong):
        print(f"* wrong behind ready: {cycles[index].conversion.label}, held {values[index]:.5f} V, "
              f"ideal {ideal[index]:.5f} V, code {code[index]} for level {levels[index]}")

    changes = schedule.mode_changes(run.timeline)
    if not changes:
        raise ValueError("the schedule never changes the mode")
    figures = {}
    bounds = [run.at(time) for time, _ in changes] + [math.inf]
    for (time, mode), stop in zip(changes, bounds[1:]):
        inside = [index for index, c in enumerate(cycles) if run.at(time) < run.at(c.rise) < stop]
        name = "imaging" if mode == 1 else "monitor"
        # the last conversion before the next change is not ready, because the pin moves in its hold
        if not ready[inside].any():
            raise ValueError(f"ready never rose after the change to {name} mode")
        figures[f"to_{name}_cycles"] = settled_phase(run, [cycles[i] for i in inside], values[inside])
        figures[f"to_{name}_ready"] = int(np.flatnonzero(ready[inside])[0]) + 1
    figures = {
        "cycles": max(value for key, value in figures.items() if key.endswith("_cycles")),
        "wrong": int(wrong.sum()),
        "ready_conversions": int(ready.sum()),
    } | figures
    return figures


FIGURES = {
    "transfer": transfer,
    "settle": settle,
    "startup": startup,
    "clgain": clgain,
    "power": power,
    "modeswitch": modeswitch,
}


def report(tag, compute):
    """Print the figures that compute returns, or say why there are none and fail."""
    try:
        figures = compute()
    except (raw.RawError, ValueError, KeyError) as error:
        print(f"{tag}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{tag}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in FIGURES:
        raise SystemExit(f"usage: python3 -m tenpull.post {{{','.join(FIGURES)}}}")
    bench = argv[0]
    return report(f"post {bench}", lambda: FIGURES[bench](Run(bench)))


if __name__ == "__main__":
    sys.exit(main())
