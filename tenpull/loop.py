"""Loop figures from the frozen hold-state operating points.

Each loop is opened at one break (two for the differential and common-mode
loops of the amplifier), once with a series voltage and once with a shunt
current, and the two return ratios are combined so that the loading of the
break cancels.
"""

import os
import sys
from pathlib import Path

import numpy as np

from tenpull import frozen, measure, post, raw, schedule

OP_LIMIT = 1e-3
CF_OVER_CS = 0.25


def combine(values, loop, current=False):
    """Differential, common-mode or single-ended quantity of a loop's breaks.

    Currents add where voltages average, so that one unit of injected
    current or voltage drives each mode.
    """
    if len(values) == 1:
        return values[0]
    if loop == "dm":
        return values[0] - values[1]
    return values[0] + values[1] if current else (values[0] + values[1]) / 2


def return_ratio(loop, voltage_run, current_run):
    """Return ratio of one loop from its two injection runs (dicts of probe traces)."""
    breaks = frozen.LOOPS[loop]
    gate = combine([voltage_run[f"v({b.gate})"] for b in breaks], loop)
    sense = combine([voltage_run[f"v({b.sense})"] for b in breaks], loop)
    # ngspice's source current flows from gate to sense inside the source
    wire = combine([-current_run[f"i({b.source})"] for b in breaks], loop, current=True)
    injected = 1.0
    tv = -sense / gate
    ti = -wire / (wire + injected)
    return measure.loop_gain_middlebrook(tv, ti)


def feedback_factor(ratio, voltage_run):
    """Differential feedback factor at the lowest frequency, gate loading included.

    It is the return ratio over the amplifier's own gain from its input gates
    to its outputs, which the voltage-injection run gives directly.
    """
    gate = voltage_run["v(gate_p)"] - voltage_run["v(gate_n)"]
    output = voltage_run["v(voutp)"] - voltage_run["v(voutn)"]
    return float(np.abs(ratio[0]) / np.abs(output[0] / gate[0]))


def probes(loop):
    return ["frequency"] + frozen.ac_probes(loop)


def operating_point_error(folder, bench, index, time, period, transient):
    nodes = [tie.node for tie in frozen.TIES] + list(frozen.OBSERVED)
    names = [f"v({node})" for node in nodes]
    point = raw.load(folder / f"{bench}_op{index}.raw", names)
    worst = 0.0
    for name in names:
        expected = measure.sample(transient["time"], transient[name], time.value(period))
        worst = max(worst, abs(float(point[name][0]) - expected))
    return worst


def transient_of(folder, bench):
    names = ["time"] + [f"v({node})" for node in frozen.saved_nodes()]
    return raw.load(folder / f"{bench}_tran.raw", names)


def figures(folder, mode):
    period = schedule.period(mode)
    transient = transient_of(folder, "loop")
    margins, gains, cm_margins, cm_gains, betas, op_errors = {}, {}, {}, {}, {}, {}
    for index, (label, time) in enumerate(frozen.snapshots("loop")):
        op_errors[label] = operating_point_error(folder, "loop", index, time, period, transient)
        runs = {}
        for loop in frozen.LOOPS:
            for kind in ("v", "i"):
                runs[loop, kind] = raw.load(folder / f"loop_{loop}_{kind}{index}.raw", probes(loop))
        freq = runs["dm", "v"]["frequency"]
        main = return_ratio("dm", runs["dm", "v"], runs["dm", "i"])
        betas[label] = feedback_factor(main, runs["dm", "v"])
        margins[label] = measure.phase_margin(freq, main)[1]
        gains[label] = measure.dc_gain_db(freq, main, betas[label])
        common = return_ratio("cm", runs["cm", "v"], runs["cm", "i"])
        # a positive common-mode loop has a negative return ratio
        cm_gains[label] = -measure.low_frequency_gain(freq, common)
        for loop in ("cmfb1", "cmfb2"):
            ratio = return_ratio(loop, runs[loop, "v"], runs[loop, "i"])
            # with this cmfb open, the cf loop through the other stage has a gain far above one
            unstable = ratio[0].real < 0
            cm_margins[f"{loop} {label}"] = measure.phase_margin(freq, ratio, open_loop_unstable=unstable)[1]
    label, op_error = measure.worst(op_errors)
    if op_error > OP_LIMIT:
        raise ValueError(f"operating point at {label} is {op_error * 1e3:.2f} mV from the transient")
    for name, values in (("pm", margins), ("gain", gains), ("cm pm", cm_margins), ("cf cm gain", cm_gains)):
        print("* " + name + ": " + ", ".join(f"{key} {value:.4g}" for key, value in values.items()))
    return {
        "pm_deg": measure.worst(margins, larger_is_worse=False)[1],
        "dcgain_db": measure.worst(gains, larger_is_worse=False)[1],
        "cm_pm_deg": measure.worst(cm_margins, larger_is_worse=False)[1],
        "cf_cm_gain": measure.worst(cm_gains)[1],
        "beta": betas["zero"],
        "op_error_mv": op_error * 1e3,
    }


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    mode = int(float(post.require(os.environ, "SIGNOFF_MODE")))
    return post.report("loop", lambda: figures(folder, mode))


if __name__ == "__main__":
    sys.exit(main())
