#!/usr/bin/env python3
"""Figures of the datasheet, drawn from signoff sim runs under build/plots."""

import argparse
import contextlib
import io
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]

import cost  # noqa: E402
from tenpull import frozen, loop, measure, model, post, raw, schedule  # noqa: E402

CONFIG = "signoff/tenpull.toml"
LIMITS = ROOT / "signoff" / "tenpull.limits.toml"
RUNS_FOLDER = ROOT / "build" / "plots"
FIGURES_FOLDER = ROOT / "doc" / "figures"
STAMP = "commit.txt"
CIRCUIT = ("cells", "spice", "layout", "rtl", "benches", "model", "tenpull", "signoff")

# the slowest imaging settling of the CI run of commit 0ec8028
WORST_SETTLE_CORNER = "ss_hot"
RUNS = (
    ("model", "tt"),
    ("settle", WORST_SETTLE_CORNER),
    ("startup", "tt"),
    ("settle", "tt"),
    ("loop", "tt"),
    ("transfer", "tt"),
)
AT_ONCE = 2


class PlotError(Exception):
    pass


# runs

def folder_of(bench, corner):
    return RUNS_FOLDER / f"{bench}_{corner}"


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True)
    return result.stdout.strip()


def commit():
    head = git("rev-parse", "--short=7", "HEAD")
    return f"{head} with local changes" if git("status", "--porcelain", "--", *CIRCUIT) else head


def simulate(bench, corner):
    """One signoff sim run on one core, stamped with the commit it ran on once it has passed."""
    folder = folder_of(bench, corner)
    stamp = commit()
    log = RUNS_FOLDER / f"{bench}_{corner}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder.relative_to(ROOT)), "-j", "1"]
    # the model bench would start three ngspice runs at once
    environ = os.environ | {"TENPULL_MODEL_WORKERS": "1"}
    print(f"plots: {' '.join(command)}", flush=True)
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, env=environ, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise PlotError(f"{' '.join(command)} failed (exit {result.returncode}), see {log}")
    (folder / STAMP).write_text(stamp + "\n")
    return folder


def ensure_runs(runs):
    """Run every pair whose folder holds no stamp, two at a time, and print their cost."""
    RUNS_FOLDER.mkdir(parents=True, exist_ok=True)
    missing = [pair for pair in runs if not (folder_of(*pair) / STAMP).is_file()]
    for pair in runs:
        if pair not in missing:
            ran = (folder_of(*pair) / STAMP).read_text().split()[0]
            moved = subprocess.run(["git", "diff", "--quiet", ran, "--", *CIRCUIT], cwd=ROOT).returncode
            if moved:
                print(f"plots: {folder_of(*pair).relative_to(ROOT)} ran on commit {ran}, and the circuit or its "
                      "testbenches have changed since, so remove the folder to run it again")
    if missing:
        with ThreadPoolExecutor(max_workers=AT_ONCE) as pool:
            jobs = [pool.submit(simulate, *pair) for pair in missing]
        failures = [str(job.exception()) for job in jobs if job.exception() is not None]
        if failures:
            raise PlotError("\n".join(failures))
        made = [run for pair in missing for run in cost.find_runs(folder_of(*pair))]
        print(cost.render(made, each=True))


# run folders and their circuit

MODE_NAMES = {1: "imaging", 0: "monitor"}


def limits():
    return tomllib.loads(LIMITS.read_text())


def limit(name, bound="max"):
    rows = [row for row in limits()["spec"] if row["name"] == name]
    if len(rows) != 1 or bound not in rows[0]:
        raise PlotError(f"{LIMITS.name} has no {bound} for the row {name}")
    return float(rows[0][bound])


def environ(corner, mode):
    """The variables that signoff gives a post script, from the locked corner."""
    found = [row for row in limits()["corner"] if row["name"] == corner]
    if len(found) != 1:
        raise PlotError(f"{LIMITS.name} has no corner {corner}")
    row = found[0]
    return {"SIGNOFF_MODE": str(mode), "SIGNOFF_VDD": str(row["vdd"]),
            "SIGNOFF_VREFP": str(row["params"]["vrefp"]), "SIGNOFF_VREFN": str(row["params"]["vrefn"])}


def run_folder(bench, corner, mode=None):
    name = corner if mode is None else f"{corner}_mode_{mode}"
    folder = folder_of(bench, corner) / "spec" / bench / name
    if not folder.is_dir():
        raise PlotError(f"{folder.relative_to(ROOT)}: no such run folder")
    return folder


def stamp(bench, corner):
    path = folder_of(bench, corner) / STAMP
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT)}: no such stamp, so the run did not pass")
    return path.read_text().strip()


def circuit():
    """Which cells the stage runs take from their layout."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    drawn = [cell["name"] for cell in config["cell"] if "layout" in cell]
    if not drawn:
        return "schematics"
    return f"extracted {', '.join(name.upper() for name in drawn)}, other blocks schematic"


def footer(figure, bench, corner, modes, source=None):
    text = (f"{bench} testbench, {corner}, {modes}, commit {stamp(bench, corner)}, {source or circuit()}\n"
            f"signoff sim {CONFIG} {bench} --corner {corner}")
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom", linespacing=1.4)


def quietly(compute, *arguments):
    """A product measurement with its '* ...' lines kept off the terminal."""
    with contextlib.redirect_stdout(io.StringIO()):
        return compute(*arguments)


def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=(8, 5), dpi=100, squeeze=False, **options)
    return figure, axes


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {os.path.relpath(path, ROOT)} ({path.stat().st_size / 1e3:.0f} kB)")


# settling

def settle_trace(run, data, label):
    """The residue of one timed step from phi2 rising, its 2 us value and the end of its window."""
    time = data["time"]
    residue = data["v(voutp)"] - data["v(voutn)"]
    step = schedule.labelled(run.timeline, label)
    repeat = schedule.labelled(run.timeline, f"{label}_final")
    final = float(measure.sample(time, residue, run.at(repeat.end) - 2e-9))
    start = post.phase_edge(time, data["v(xdut.xcore.phi2)"], run.vdd / 2, run.at(step.fall))
    close = run.at(step.end) - 1e-9
    inside = (time >= start - 2e-9) & (time <= close)
    return time[inside] - start, residue[inside], final, close - start


def slowest_step(figures):
    steps = {label: figures[f"{label}_ns"] for label in ("rise", "rise_same", "fall", "fall_same")}
    return measure.worst(steps)


STEP_NAMES = {
    "rise": "+1 V after -1 V",
    "rise_same": "+1 V after +1 V",
    "fall": "-1 V after +1 V",
    "fall_same": "-1 V after -1 V",
}


def settle_figure(corner, path):
    figure, axes = new_figure(2, 2, sharex="col", gridspec_kw={"height_ratios": [1, 1.4]})
    for column, mode in enumerate((1, 0)):
        run = post.Run("settle", run_folder("settle", corner, mode), environ(corner, mode))
        figures = quietly(post.settle, run)
        label, settled = slowest_step(figures)
        data = run.load(("v(voutp)", "v(voutn)", "v(xdut.xcore.phi2)"))
        time, residue, final, window = settle_trace(run, data, label)
        bound = limit("settle_img" if mode == 1 else "settle_mon")
        band = 1e3 * post.SETTLE_BAND
        top, bottom = axes[0, column], axes[1, column]

        top.plot(1e9 * time, residue, color="C0", lw=1.2)
        top.axhline(final, color="0.5", lw=0.8, ls=":")
        top.set_ylabel("residue (V)")
        top.set_title(f"{MODE_NAMES[mode]} mode, slowest step {STEP_NAMES[label]}", fontsize=10)

        bottom.plot(1e9 * time, 1e3 * (residue - final), color="C0", lw=1.2)
        bottom.axhspan(-band, band, color="C2", alpha=0.15, lw=0, label=f"0.1% band, ±{band:g} mV")
        bottom.axvline(settled, color="C0", ls=":", lw=1, label=f"settled, {settled:.1f} ns")
        bottom.axvline(bound, color="C3", ls="--", lw=1, label=f"limit, {bound:g} ns")
        bottom.set_ylim(-5 * band, 5 * band)
        bottom.set_xlim(-2, 1e9 * window)
        bottom.set_xlabel("time from phi2 rising (ns)")
        bottom.set_ylabel("residue - 2 us value (mV)")
        bottom.legend(fontsize=7, loc="lower right", framealpha=1)
        for axis in (top, bottom):
            axis.grid(alpha=0.3)
    figure.suptitle(f"Settling of a full-scale residue step at {corner}", fontsize=11)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footer(figure, "settle", corner, "both modes")
    save(figure, path)


# loop gain

def loop_response(folder, index):
    """Frequency and differential return ratio of one frozen operating point."""
    runs = {kind: raw.load(folder / f"loop_dm_{kind}{index}.raw", loop.probes("dm")) for kind in ("v", "i")}
    return runs["v"]["frequency"], loop.return_ratio("dm", runs["v"], runs["i"])


def loop_figure(corner, path):
    figure, axes = new_figure(2, 1, sharex=True)
    gain_axis, phase_axis = axes[0, 0], axes[1, 0]
    labels = [label for label, _ in frozen.snapshots("loop")]
    index = labels.index("zero")
    for mode, color in ((1, "C0"), (0, "C1")):
        freq, ratio = loop_response(run_folder("loop", corner, mode), index)
        crossover, margin = measure.phase_margin(freq, ratio)
        phase = np.degrees(np.unwrap(np.angle(ratio)))
        name = f"{MODE_NAMES[mode]}: crossover {crossover / 1e6:.0f} MHz, phase margin {margin:.1f} deg"
        gain_axis.semilogx(freq, 20 * np.log10(np.abs(ratio)), color=color, label=name)
        phase_axis.semilogx(freq, phase, color=color)
        for axis in (gain_axis, phase_axis):
            axis.axvline(crossover, color=color, ls=":", lw=1)
        phase_axis.annotate("", xy=(crossover, margin - 180), xytext=(crossover, -180),
                            arrowprops={"arrowstyle": "<->", "color": color, "lw": 1})
    gain_axis.axhline(0, color="0.4", lw=0.8)
    phase_axis.axhline(-180, color="0.4", lw=0.8)
    bound = limit("phase_margin", "min")
    phase_axis.axhline(bound - 180, color="C3", ls="--", lw=1)
    phase_axis.text(freq[0] * 1.3, bound - 180 + 4, f"phase margin limit {bound:g} deg", color="C3", fontsize=8)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("loop phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.set_ylim(-270, 30)
    phase_axis.set_yticks(range(-270, 31, 45))
    gain_axis.legend(fontsize=8, loc="lower left")
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3, which="both")
    gain_axis.set_title(f"Differential loop gain at {corner}, hold phase, zero residue", fontsize=11)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footer(figure, "loop", corner, "both modes")
    save(figure, path)


# transfer

def transfer_errors(run, data):
    """Input, level and error of every held residue against its ideal, in volts."""
    cycles = run.measured()
    held = post.held_residues(run, data, cycles)
    rows = []
    for cycle in cycles:
        conversion = cycle.conversion
        ideal = schedule.ideal_residue(conversion.vin, conversion.code, run.vref)
        rows.append((conversion.vin, conversion.code, held[conversion.label] - ideal))
    return rows


def mark_limit(axis, bound, label_at, span):
    """A symmetric limit in mV against the differential input."""
    axis.axhline(bound, color="C3", ls="--", lw=1)
    axis.axhline(-bound, color="C3", ls="--", lw=1)
    axis.axhline(0, color="0.4", lw=0.8)
    axis.text(-1.05, label_at, f"limit ±{bound:g} mV", color="C3", fontsize=8, va="top")
    axis.set_ylim(-span * bound, span * bound)
    axis.set_xlim(-1.1, 1.1)


def transfer_figure(corner, path):
    mode = 1
    run = post.Run("transfer", run_folder("transfer", corner, mode), environ(corner, mode))
    rows = transfer_errors(run, run.load(post.HELD))
    worst = quietly(post.transfer, run)["err_mv"]
    bound = limit("function_tt")
    figure, axes = new_figure()
    axis = axes[0, 0]
    for code in range(schedule.LEVELS):
        points = np.array(sorted((vin, error) for vin, level, error in rows if level == code))
        axis.plot(points[:, 0], 1e3 * points[:, 1], "o-", ms=5, lw=0.8, color=f"C{code}", label=f"k = {code}")
    mark_limit(axis, bound, bound - 1, 1.2)
    axis.set_xlabel("differential input vinp - vinn (V)")
    axis.set_ylabel("held residue - ideal (mV)")
    axis.set_title(f"Residue error of the {len(rows)} transfer conversions at {corner}, imaging mode, "
                   f"largest {worst:.2f} mV", fontsize=11)
    axis.legend(fontsize=8, ncol=7, loc="lower center")
    axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footer(figure, "transfer", corner, "imaging mode")
    save(figure, path)


# start-up

def level_shift_fractions(run, data, cycles):
    """Each level shift, averaged as the start-up testbench averages it, over its final value."""
    fractions = {}
    for (gate, source), shift in post.level_shifts(run, data, cycles).items():
        if shift[-1] == 0:
            raise PlotError(f"level shift {gate} to {source} ends at zero")
        fractions[gate, source] = shift / shift[-1]
    return fractions


def node(name):
    return name[2:-1].split(".")[-1]


SHIFT_GROUPS = {"gp1": "CLS1", "gp2": "CLS2", "gc1": "CMFB1 level shift", "gc2": "CMFB2 level shift"}


def startup_figure(corner, path):
    mode = 1
    run = post.Run("startup", run_folder("startup", corner, mode), environ(corner, mode))
    names = sorted({node for pair in post.LEVEL_SHIFTS for node in pair})
    data = run.load(names + list(post.HELD))
    cycles = [c for c in run.timeline if c.conversion is not None]
    figures = quietly(post.startup, run)
    fractions = level_shift_fractions(run, data, cycles)
    residues = post.held_values(run, data, cycles)
    number = np.arange(1, len(cycles) + 1)
    bound = limit("startup_level_shift")
    band = post.LEVEL_SHIFT_BAND

    figure, axes = new_figure(2, 1, sharex=True)
    shift_axis, residue_axis = axes[0, 0], axes[1, 0]
    groups = list(SHIFT_GROUPS)
    for (gate, source), fraction in fractions.items():
        group = node(gate)[:3]
        side = node(gate)[3:]
        shift_axis.plot(number, fraction, ".-" if side != "n" else ".--", ms=3, lw=1, color=f"C{groups.index(group)}",
                        label=f"{SHIFT_GROUPS[group]}, {node(gate)} - {node(source)}")
    shift_axis.axhspan(1 - band, 1 + band, color="C2", alpha=0.2, lw=0)
    shift_axis.set_ylim(-0.5, 2.0)
    shift_axis.set_ylabel("level shift / final value")
    shift_axis.legend(fontsize=7, ncol=2, loc="lower right", framealpha=1)
    shift_axis.text(bound + 1, 1 + band + 0.05, f"±{100 * band:g}% band, within it from cycle {figures['ls_cycles']}",
                    color="C2", fontsize=8)

    deviation = np.abs(residues - residues[-1])
    residue_axis.semilogy(number[:-1], 1e3 * deviation[:-1], ".-", ms=3, lw=1, color="C0")
    residue_axis.axhline(1e3 * post.RESIDUE_BAND, color="C2", lw=1)
    residue_axis.text(bound + 1, 1.4e3 * post.RESIDUE_BAND, f"{1e3 * post.RESIDUE_BAND:g} mV, within it from cycle "
                      f"{figures['res_cycles']}", color="C2", fontsize=8)
    residue_axis.set_ylim(1e-5, 1e3)
    residue_axis.set_ylabel("|residue - settled value| (mV)", fontsize=9)
    residue_axis.set_xlabel("clock cycle from the start of the supply ramp")
    for axis in (shift_axis, residue_axis):
        axis.axvline(bound, color="C3", ls="--", lw=1)
        axis.grid(alpha=0.3)
    residue_axis.text(bound + 1, 100, f"limit {bound:g} cycles", color="C3", fontsize=8)
    residue_axis.set_xlim(0, len(cycles) + 1)
    shift_axis.set_title(f"Start-up from the supply ramp at {corner}, imaging mode", fontsize=11)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footer(figure, "startup", corner, "imaging mode")
    save(figure, path)


# model against transistors

def model_figure(corner, path):
    rows = model.read_agreement(run_folder("model", corner) / "agreement.txt")
    bound = limit("model_agreement")
    vin = np.array([row["vin"] for row in rows])
    transistors = np.array([row["transistors"] for row in rows])
    against_model = 1e3 * (np.array([row["model"] for row in rows]) - transistors)
    against_ideal = 1e3 * (np.array([row["ideal"] for row in rows]) - transistors)
    figure, axes = new_figure()
    axis = axes[0, 0]
    axis.plot(vin, against_model, "o", ms=5, color="C0",
              label=f"model - transistors, largest {np.abs(against_model).max():.2f} mV")
    axis.plot(vin, against_ideal, "x", ms=5, color="C1",
              label=f"ideal equation - transistors, largest {np.abs(against_ideal).max():.2f} mV")
    mark_limit(axis, bound, bound - 0.1, 1.3)
    axis.set_xlabel("differential input vinp - vinn (V)")
    axis.set_ylabel("end-of-hold residue difference (mV)")
    axis.set_title(f"Model against the transistors, {len(rows)} transfer conversions at {corner}, imaging mode", fontsize=11)
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footer(figure, "model", corner, "imaging mode", f"model against the transistors, {circuit()}")
    save(figure, path)


def draw(output):
    settle_figure("tt", output / "settle_tt.png")
    settle_figure(WORST_SETTLE_CORNER, output / "settle_worst.png")
    loop_figure("tt", output / "loop.png")
    transfer_figure("tt", output / "transfer.png")
    startup_figure("tt", output / "startup.png")
    model_figure("tt", output / "model.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", type=Path, default=FIGURES_FOLDER, help="folder of the PNGs")
    args = parser.parse_args(argv)
    try:
        ensure_runs(RUNS)
        draw(args.output)
    except (PlotError, cost.CostError, raw.RawError, model.ParameterError, ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
