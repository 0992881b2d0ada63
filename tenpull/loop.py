"""Loop figures from the frozen hold-state operating points.

Each loop is opened at one break (two for the differential and common-mode
loops of the amplifier), once with a series voltage and once with a shunt
current, and the two return ratios are combined so that the loading of the
break cancels.

The drawn amplifier couples its outputs back onto its own input gates by a
fraction of a femtofarad, on the gate side of the break, so that path is never
opened. Times the low-frequency gain it is a local loop comparable with the
summing-node capacitance, and the return ratio at the break then differs from
gain times feedback factor. The feedback factor is separated from that path by
its dependence on the gain, and the DC gain is read from the gates directly.
"""

import os
import sys
from pathlib import Path

import numpy as np

from tenpull import frozen, measure, post, raw, schedule

OP_LIMIT = 1e-3

# unit capacitors on each summing node in the hold phase
CF_UNITS = 2
CS_UNITS = 8
CDAC_UNITS = 6
BETA_LIMIT = CF_UNITS / (CF_UNITS + CS_UNITS + CDAC_UNITS)

# the fit of the feedback factor spans 1.5 decades from the lowest point, where
# every capacitor of the network is far below its switch's corner frequency
FIT_SPAN = 10**1.5
FIT_POINTS = 4
FIT_TOLERANCE = 2e-3
FIT_CONDITION = 20

# the gate-to-output gain of the voltage runs must agree with that of the current run,
# which the feedback-factor fit holds to the return ratio
GAIN_AGREEMENT_DB = 1.0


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


GATES = [f"v({b.gate})" for b in frozen.DIFFERENTIAL]


def mode_parts(run, p, n):
    return run[p] - run[n], (run[p] + run[n]) / 2


def gate_gain(run):
    """Differential output over differential gate voltage of one injection run."""
    return mode_parts(run, "v(voutp)", "v(voutn)")[0] / mode_parts(run, *GATES)[0]


def differential_gain(dm_run, cm_run):
    """Gain from the differential gate voltage to the differential output, with no common mode at the gates.

    Both voltage-injection runs leave some common mode at the gates, so the two
    are solved together at each frequency for the differential part alone.
    """
    gate_dm, gate_cm = mode_parts(dm_run, *GATES)
    other_dm, other_cm = mode_parts(cm_run, *GATES)
    output_dm = mode_parts(dm_run, "v(voutp)", "v(voutn)")[0]
    other_output = mode_parts(cm_run, "v(voutp)", "v(voutn)")[0]
    determinant = gate_dm * other_cm - other_dm * gate_cm
    scale = np.abs(gate_dm * other_cm) + np.abs(other_dm * gate_cm)
    if np.any(np.abs(determinant) <= 1e-9 * scale) or not np.all(np.isfinite(determinant)):
        raise ValueError("the dm and cm runs do not give two independent gate states")
    return (output_dm * other_cm - other_output * gate_cm) / determinant


def open_loop_gain(dm_run, cm_run, current_run):
    """Differential gain from the gates, checked against the gain of the current-injection run.

    Through the loop T = A F / (Y + A y), so a gain that leaves the one that the
    return ratio was fitted with reads the amplifier wrong.
    """
    gain = differential_gain(dm_run, cm_run)
    closed = gate_gain(current_run)
    apart = 20 * np.log10(np.abs(gain[0]) / np.abs(closed[0]))
    if not abs(apart) <= GAIN_AGREEMENT_DB:
        raise ValueError(
            f"the gain from the gates is {apart:+.3g} dB from that of the current run at the lowest frequency, "
            f"beyond {GAIN_AGREEMENT_DB:g} dB"
        )
    return gain


def feedback_factor(ratio, voltage_run, current_run):
    """Differential feedback factor of the network around the amplifier, gate loading included."""
    return feedback_fit(ratio, voltage_run, current_run)[0]


def feedback_fit(ratio, voltage_run, current_run):
    """Feedback factor and the amplifier's own output-to-gate coupling relative to the feedback path.

    A coupling y from the outputs onto the gates inside the amplifier lies on
    the gate side of the break. With F the admittance of CF and Y the whole
    summing node, the return ratio T and the gain A from the gates to the
    outputs then obey 1/T = (Y/F)/A + y/F, and the feedback factor is
    (F + y)/Y. A is the gain of the current-injection run, where the summing
    node follows the gates as in the closed loop. The voltage-injection gain
    differs from it by the load that CF puts on the outputs, which the break
    moves, and a term in that difference takes it out. Over a band where the
    network is capacitive every coefficient is constant, so a fit gives both.
    """
    freq = voltage_run["frequency"]
    senses = [f"v({b.sense})" for b in frozen.DIFFERENTIAL]
    gain_v = gate_gain(voltage_run)
    sense_v = mode_parts(voltage_run, *senses)[0] / mode_parts(voltage_run, "v(voutp)", "v(voutn)")[0]
    gain_i = gate_gain(current_run)

    band = freq <= freq[0] * FIT_SPAN
    if band.sum() < FIT_POINTS:
        raise ValueError(f"only {band.sum()} points lie within the fit band, at least {FIT_POINTS} are needed")
    with np.errstate(divide="ignore", invalid="ignore"):
        target = 1 / np.asarray(ratio)[band] + (1 / gain_v[band] - 1 / gain_i[band]) / sense_v[band]
        design = np.column_stack([1 / gain_i[band], np.ones(band.sum())])
    if not (np.all(np.isfinite(design)) and np.all(np.isfinite(target))):
        raise ValueError("the return ratio, a gain or the sense ratio is zero or not finite in the fit band")

    # a gain that barely changes over the band cannot tell the two terms apart
    columns = design / np.linalg.norm(design, axis=0)
    condition = np.linalg.cond(columns)
    if condition > FIT_CONDITION:
        raise ValueError(f"the gain changes too little over the fit band to separate the coupling (condition {condition:.3g})")
    (slope, coupling), *_ = np.linalg.lstsq(design, target, rcond=None)
    misfit = float(np.max(np.abs(design @ (slope, coupling) - target) / np.abs(target)))
    if misfit > FIT_TOLERANCE:
        raise ValueError(f"the return ratio departs by {misfit:.3g} from a capacitive network with a fixed coupling")

    beta = float(np.abs((1 + coupling) / slope))
    if not 0 < beta <= BETA_LIMIT:
        raise ValueError(f"feedback factor {beta:.4g} lies outside (0, {BETA_LIMIT:.4g}], the bound of CF over the summing node")
    return beta, float(np.real(coupling))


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


def logic_levels(folder, bench, period, transient):
    """The preset and mode lines in each frozen operating point, which must keep their transient levels."""
    names = [f"v({node})" for node in frozen.LOGIC_LEVELS]
    levels = {}
    for index, (label, time) in enumerate(frozen.snapshots(bench)):
        point = raw.load(folder / f"{bench}_op{index}.raw", names)
        for name in names:
            expected = measure.sample(transient["time"], transient[name], time.value(period))
            if abs(float(point[name][0]) - expected) > OP_LIMIT:
                raise ValueError(f"{name} is {float(point[name][0]):.3f} V in the operating point at {label}, "
                                 f"{expected:.3f} V in the transient")
        levels[label] = [float(point[name][0]) for name in names]
    print("* pre and img in the operating points: " + ", ".join(
        f"{label} {pre:.3f} V and {img:.3f} V" for label, (pre, img) in levels.items()))
    return levels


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
        betas[label] = feedback_factor(main, runs["dm", "v"], runs["dm", "i"])
        margins[label] = measure.phase_margin(freq, main)[1]
        gains[label] = measure.gain_db(freq, open_loop_gain(runs["dm", "v"], runs["cm", "v"], runs["dm", "i"]))
        common = return_ratio("cm", runs["cm", "v"], runs["cm", "i"])
        # a positive common-mode loop has a negative return ratio
        cm_gains[label] = -measure.low_frequency_gain(freq, common)
        for loop in ("cmfb1", "cmfb2"):
            ratio = return_ratio(loop, runs[loop, "v"], runs[loop, "i"])
            # with this cmfb open, the cf loop through the other stage has a gain far above one
            unstable = ratio[0].real < 0
            cm_margins[f"{loop} {label}"] = measure.phase_margin(freq, ratio, open_loop_unstable=unstable)[1]
    logic_levels(folder, "loop", period, transient)
    label, op_error = measure.worst(op_errors)
    if op_error > OP_LIMIT:
        raise ValueError(f"operating point at {label} is {op_error * 1e3:.2f} mV from the transient")
    for name, values in (("pm", margins), ("gain", gains), ("beta", betas), ("cm pm", cm_margins), ("cf cm gain", cm_gains)):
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
