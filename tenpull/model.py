"""Real-number model of the stage, its parameters measured on the transistors at the signoff corner."""

import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tenpull import frozen, loop, measure, post, raw, schedule, stimulus

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "tenpull_model.sv"
BENCH = ROOT / "model" / "conversion_bench.sv"

MODES = {"imaging": 1, "monitor": 0}
NAMES = ("a0", "gbw", "beta", "coupling", "slew", "offset", "ripple", "memory", "delay")

# physical ranges of the measured parameters. the OTA's devices are at most 0.35 um
# long and none reaches an intrinsic gain of 100 in this kit, and three of them set
# a0 (stage 1 input and cascode, stage 2). no loop crosses over above the devices'
# transit frequency, and a coupling as large as CF would leave no feedback. a slew of
# 10 V/ns would cross the whole residue range within one 200 ps clock edge. a memory
# of one would never forget, and phi2 rises after the clock falls and within the
# shortest hold
BOUNDS = {
    "a0": (1.0, 100.0**3),
    "gbw": (0.0, 30e9),
    "beta": (0.0, loop.BETA_LIMIT),
    "coupling": (-1.0, 1.0),
    "slew": (0.0, 10e9),
    "offset": (-1.9, 1.9),
    "ripple": (-1.9, 1.9),
    "memory": (-1.0, 1.0),
    "delay": (0.0, 50e-9),
}
CLOSED_ABOVE = ("a0", "gbw", "beta", "slew")

# the next stage's bottom plates start to open this long before the clock rises
END_OF_HOLD = stimulus.NEXT_EARLY

# TENPULL_MODEL_WORKERS lowers the number of transistor runs at a time on a shared machine
WORKERS = int(os.environ.get("TENPULL_MODEL_WORKERS") or 3)
NGSPICE_TIMEOUT = 3600
ICARUS_TIMEOUT = 300
RUSAGE = {
    "cpu": "Total analysis time (seconds)",
    "wall": "Total elapsed time (seconds)",
    "iterations": "Total iterations",
    "transient": "Transient iterations",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
}


class ParameterError(ValueError):
    pass


def check(mode, name, value):
    low, high = BOUNDS[name]
    inside = low < value <= high if name in CLOSED_ABOVE else low < value < high
    if not (math.isfinite(value) and inside):
        closing = "]" if name in CLOSED_ABOVE else ")"
        raise ParameterError(f"{mode} {name} = {value:.6g} lies outside ({low:g}, {high:g}{closing}, the circuit's physical range")
    return value


def write_parameters(path, parameters):
    lines = ["# mode name value"]
    for mode, values in parameters.items():
        for name in NAMES:
            lines.append(f"{mode} {name} {check(mode, name, values[name]):.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in MODES or fields[1] not in NAMES:
            raise ParameterError(f"{path} line {number} is not 'mode name value': {line}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ParameterError(f"{path} line {number} has no number: {line}") from None
        values = parameters.setdefault(fields[0], {})
        if fields[1] in values:
            raise ParameterError(f"{path} line {number} gives {fields[0]} {fields[1]} again")
        values[fields[1]] = check(fields[0], fields[1], value)
    for mode in MODES:
        missing = [name for name in NAMES if name not in parameters.get(mode, {})]
        if missing:
            raise ParameterError(f"{path}: {mode} lacks {', '.join(missing)}")
    return parameters


# transistor runs

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREFP", "SIGNOFF_VREFN")
    return {name: post.require(os.environ, name) for name in names}


def deck(folder, name, mode, env, body):
    """Write a deck that includes the corner header, the cells and the stage's top level."""
    lines = [
        f"tenpull model parameters, {name}",
        f".include {env['SIGNOFF_HEADER']}",
        f".param mode = {mode}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'tenpull.sp'}",
        f".include {ROOT / 'benches' / 'nextstage.sp'}",
        # signoff fills in $ROOT only in its own decks, so the frame is copied in with the root
        (ROOT / "benches" / "frame.sp").read_text().replace("$ROOT", str(ROOT)),
    ]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines + body + [".end"]) + "\n")
    return path


def ngspice(path):
    """Run one deck in its folder, keep its log beside it, and fail on any error."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    log = path.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=output,
                                stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT)
    text = log.read_text(errors="replace")
    # a d_cosim device that cannot load its model may only warn, and the run goes on without logic
    if "failed to load simulation" in text or "co-simulator" in text:
        raise RuntimeError(f"{path.name}: the stage_ctrl model did not load")
    if result.returncode != 0 or "Total analysis time" not in text:
        tail = "\n".join(text.splitlines()[-15:])
        raise RuntimeError(f"{path.name} failed (exit {result.returncode}):\n{tail}")
    usage = {}
    for line in text.splitlines():
        for key, label in RUSAGE.items():
            if line.startswith(label):
                usage[key] = float(line.split("=")[1])
    missing = [label for key, label in RUSAGE.items() if key not in usage]
    if missing:
        raise RuntimeError(f"{path.name} printed no {', '.join(missing)}")
    print(f"* {path.stem}: {usage['cpu']:.1f} CPU s, {usage['accepted']:.0f} time points, "
          f"{usage['iterations']:.0f} iterations")
    return usage


def loop_parameters(folder, mode, env):
    """a0, gbw, beta and coupling at the frozen hold state of zero residue."""
    folder.mkdir(parents=True, exist_ok=True)
    stim = ROOT / "build" / "stim"
    body = [f".include {stim / 'loop.sp'}", f".include {stim / 'loop_frozen.sp'}",
            ".tran 0.1n {tstop} 0 {per/25} uic"]
    usage = ngspice(deck(folder, "loop", mode, env, body))

    # every check of the loop testbench holds here too
    figures = loop.figures(folder, mode)
    print(f"* loop, mode {mode}: " + ", ".join(f"{key} {value:.5g}" for key, value in figures.items()))

    index = [label for label, _ in frozen.snapshots("loop")].index("zero")
    runs = {(name, kind): raw.load(folder / f"loop_{name}_{kind}{index}.raw", loop.probes(name))
            for name in ("dm", "cm") for kind in ("v", "i")}
    freq = runs["dm", "v"]["frequency"]
    ratio = loop.return_ratio("dm", runs["dm", "v"], runs["dm", "i"])
    beta, coupling = loop.feedback_fit(ratio, runs["dm", "v"], runs["dm", "i"])
    gain = loop.open_loop_gain(runs["dm", "v"], runs["cm", "v"], runs["dm", "i"])
    crossover, _ = measure.phase_margin(freq, ratio)

    # gbw is taken as the loop's crossover over beta, so that the model's time
    # constant is that of the measured loop whatever the second pole does
    return {"a0": float(abs(gain[0])), "gbw": crossover / beta, "beta": beta, "coupling": coupling}, usage


@dataclass
class Stepped:
    """A transient with its timeline, read as post.held_values reads one."""

    mode: int
    timeline: list

    @property
    def period(self):
        return schedule.period(self.mode)

    def at(self, time):
        return time.value(self.period)


def steps():
    """Zero residues for offset and ripple, then full-scale steps of both signs after either sign."""
    zero = [schedule.Conversion(0.0, 3, label=f"zero{index}") for index in range(4)]
    low = schedule.Conversion(-schedule.FULL_SCALE, 0)
    high = schedule.Conversion(schedule.FULL_SCALE, schedule.LEVELS - 1)
    full = [
        schedule.Conversion(low.vin, low.code, label="low"),
        schedule.Conversion(high.vin, high.code, label="rise"),
        schedule.Conversion(high.vin, high.code, label="rise_same"),
        schedule.Conversion(low.vin, low.code, label="fall"),
        schedule.Conversion(low.vin, low.code, label="fall_same"),
    ]
    return schedule.warmup() + zero + full


SLEW_STEP = 0.002
SLEW_WINDOW = 0.5e-9


def steps_stimulus(timeline):
    # a time point every 0.2 ns (imaging) through both full-scale step holds, where slew is read
    holds = [(schedule.labelled(timeline, label).fall, schedule.labelled(timeline, label).end) for label in ("rise", "fall")]
    return stimulus.stimulus_lines(timeline, holds, SLEW_STEP)


def crossing(time, trace, level, after, rising):
    sign = 1 if rising else -1
    above = sign * (trace - level) >= 0
    index = np.nonzero((time[1:] >= after) & ~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V after {after * 1e9:.1f} ns")
    i = index[0]
    return time[i] + (level - trace[i]) * (time[i + 1] - time[i]) / (trace[i + 1] - trace[i])


def end_of_hold(run, data, cycles):
    """Differential output at the end of each hold, where the next stage's bottom plates start to open.

    The model's held value is the one it reaches at the clock rise, 0.3 ns later. A
    residue that has settled for some 44 ns with a time constant of 4 ns (tt,
    imaging) moves by less than a microvolt in that time, so both sides are read at
    the same end of the hold. The next stage's held value would add its own
    sampling error, which is not the stage's.
    """
    times = np.array([run.at(run.timeline[c.index + 1].rise) - END_OF_HOLD for c in cycles])
    return measure.sample(data["time"], data["v(voutp)"] - data["v(voutn)"], times)


OUTPUTS = ("v(voutp)", "v(voutn)")


def step_run(folder, mode, env):
    """A transient of zero and full-scale conversions, for slew, offset, ripple, memory and delay."""
    folder.mkdir(parents=True, exist_ok=True)
    timeline = schedule.cycles(steps())
    (folder / "steps_stimulus.sp").write_text("\n".join(steps_stimulus(timeline)) + "\n")
    body = [
        f".include {folder / 'steps_stimulus.sp'}",
        "xdut vdd 0 vinp vinn clk vrefp vrefn t1 t2 t3 t4 t5 t6 mode rst_n voutp voutn code0 code1 code2 ready tenpull",
        "vtight tight_node 0 {ttight}",
        "rtight tight_node 0 1meg",
        ".options klu",
        ".tran 0.05n {tstop} 0 {per/25} uic",
        ".save v(voutp) v(voutn) v(clk) v(xdut.xcore.phi2)",
        # memory is a fraction of a millivolt, which the default tolerance does not resolve
        ".control",
        "set num_threads=1",
        "let tight = @vtight[dc]",
        "stop when time > $&tight",
        "run",
        "delete all",
        "option reltol=1e-4",
        "resume",
        "write steps.raw",
        "rusage time totalcputime totiter traniter accept rejected",
        ".endc",
    ]
    usage = ngspice(deck(folder, "steps", mode, env, body))
    data = raw.load(folder / "steps.raw", ("time", "v(clk)", "v(xdut.xcore.phi2)") + OUTPUTS)
    return timeline, data, usage


def step_figures(timeline, mode, data, vdd, linear):
    """slew, offset, ripple, memory and delay of a transient of the steps schedule."""
    run = Stepped(mode, timeline)
    time = data["time"]
    residue = data["v(voutp)"] - data["v(voutn)"]
    labelled = {c.conversion.label: c for c in timeline if c.conversion is not None}
    held = dict(zip(labelled, end_of_hold(run, data, list(labelled.values()))))

    # slew over a sliding half nanosecond of each full-scale hold, in the direction
    # of the step only, because the output first kicks the other way as phi2 rises
    slopes = []
    for label, sign in (("rise", 1), ("fall", -1)):
        cycle = labelled[label]
        grid = np.arange(run.at(cycle.fall), run.at(cycle.end) - END_OF_HOLD, SLEW_WINDOW / 5)
        wave = sign * measure.sample(time, residue, grid)
        slopes.append(np.max(wave[5:] - wave[:-5]) / SLEW_WINDOW)
    slew = float(min(slopes))

    # phi2 rising after the clock falls, in the rise conversion
    cycle = labelled["rise"]
    clock_fall = crossing(time, data["v(clk)"], vdd / 2, run.at(cycle.fall) - 1e-9, rising=False)
    phi2_rise = crossing(time, data["v(xdut.xcore.phi2)"], vdd / 2, clock_fall, rising=True)
    delay = float(phi2_rise - clock_fall)

    # a full-scale step after the opposite full scale and after its own
    memories = [
        (held["rise"] - held["rise_same"]) / (held["low"] - held["rise"]),
        (held["fall"] - held["fall_same"]) / (held["rise_same"] - held["fall"]),
    ]
    memory = float(np.mean(memories))

    # at a constant input the model holds (settled + ripple) / (1 - memory), so the
    # drift that the refresh leaves from one zero conversion to the next is the
    # ripple and what remains of the held value is the offset
    zeros = np.array([held[f"zero{index}"] for index in range(4)])
    ripple = float(np.mean(np.diff(zeros)))
    scale = (1 + linear["coupling"]) * (1 + 1 / (linear["a0"] * linear["beta"]))
    offset = float((np.mean(zeros) * (1 - memory) - ripple) * scale)
    print("* steps, mode {}: zero residues {} mV, memory {:.4g} and {:.4g}".format(
        mode, " ".join(f"{1e3 * value:.4f}" for value in zeros), *memories))
    return {"slew": slew, "offset": offset, "ripple": ripple, "memory": memory, "delay": delay}


def transfer_residues(folder, env):
    """End-of-hold residues of the transfer conversions on the transistors, imaging mode."""
    folder.mkdir(parents=True, exist_ok=True)
    body = [
        f".include {ROOT / 'build' / 'stim' / 'transfer.sp'}",
        "xdut vdd 0 vinp vinn clk vrefp vrefn t1 t2 t3 t4 t5 t6 mode rst_n voutp voutn code0 code1 code2 ready tenpull",
        ".options klu",
        ".tran 0.1n {tstop} 0 {per/25} uic",
        ".save v(voutp) v(voutn) v(xnext.tp) v(xnext.bp) v(xnext.tn) v(xnext.bn)",
        ".control",
        "set num_threads=1",
        "run",
        "write transfer.raw",
        "rusage time totalcputime totiter traniter accept rejected",
        ".endc",
    ]
    usage = ngspice(deck(folder, "transfer", MODES["imaging"], env, body))
    timeline = schedule.cycles(schedule.transfer())
    run = Stepped(MODES["imaging"], timeline)
    data = raw.load(folder / "transfer.raw", ("time",) + OUTPUTS + post.HELD)
    cycles = [c for c in timeline if c.conversion is not None and c.conversion.label != "warmup"]
    residues = dict(zip((c.conversion.label for c in cycles), end_of_hold(run, data, cycles)))
    nextstage = dict(zip((c.conversion.label for c in cycles), post.held_values(run, data, cycles)))
    return residues, nextstage, usage


# the model

def run_model(folder, parameters_path, conversions, mode, vref, name):
    """Run the model in Icarus through conversions, (vin, code) pairs, and return the held residues."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / f"{name}_conversions.txt"
    table.write_text("".join(f"{vin:.9e} {code}\n" for vin, code in conversions))
    binary = folder / f"{name}_model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(BENCH)],
                              capture_output=True, text=True, timeout=ICARUS_TIMEOUT)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed on the model: {compiled.stderr.strip()[-500:]}")
    command = ["vvp", "-n", str(binary), f"+params={parameters_path}", f"+conversions={table}",
               f"+period={schedule.period(mode) * 1e9:g}", f"+vref={vref:.9g}",
               f"+presets={schedule.RESET_CYCLES}", f"+img={mode}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=ICARUS_TIMEOUT)
    (folder / f"{name}_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(f"the model failed on {name}: {(result.stdout + result.stderr).strip()[-500:]}")
    held = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "held":
            held[int(fields[1])] = float(fields[2])
    if sorted(held) != list(range(len(conversions))):
        raise RuntimeError(f"the model printed {len(held)} residues for {len(conversions)} conversions of {name}")
    return np.array([held[index] for index in range(len(conversions))])


AGREEMENT_COLUMNS = ("label", "vin", "code", "ideal", "transistors", "model")


def write_agreement(path, rows):
    lines = ["# " + " ".join(AGREEMENT_COLUMNS)]
    lines += [f"{label} {vin:.9e} {code} {ideal:.9e} {transistors:.9e} {model:.9e}"
              for label, vin, code, ideal, transistors, model in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_agreement(path):
    """Rows of the end-of-hold comparison that agreement writes, as dicts of AGREEMENT_COLUMNS."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such agreement file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(AGREEMENT_COLUMNS):
            raise ParameterError(f"{path} line {number} is not '{' '.join(AGREEMENT_COLUMNS)}': {line}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ParameterError(f"{path} line {number} has no number: {line}") from None
        if not all(math.isfinite(value) for value in values):
            raise ParameterError(f"{path} line {number} is not finite: {line}")
        rows.append(dict(zip(AGREEMENT_COLUMNS, [fields[0], values[0], int(values[1])] + values[2:])))
    if not rows:
        raise ParameterError(f"{path}: no conversions")
    return rows


def agreement(folder, parameters_path, residues, vref):
    """Largest difference between the model's and the transistors' end-of-hold residues."""
    conversions = schedule.transfer()
    held = run_model(folder, parameters_path, [(c.vin, c.code) for c in conversions], MODES["imaging"], vref, "transfer")
    model = {c.label: value for c, value in zip(conversions, held) if c.label != "warmup"}
    label, difference = measure.max_error(model, residues)

    # each conversion kept for plots, beside the figure
    measured = [c for c in conversions if c.label != "warmup"]
    write_agreement(Path(folder) / "agreement.txt", [
        (c.label, c.vin, c.code, schedule.ideal_residue(c.vin, c.code, vref), residues[c.label], model[c.label])
        for c in measured])
    print(f"* largest difference at {label}: model {model[label]:.6f} V, transistors {residues[label]:.6f} V")
    return difference


# 409 cycles in 4096 conversions at 10 MS/s, a tone of 0.9985 MHz
SFDR_POINTS = 4096
SFDR_CYCLES = 409
SFDR_LEAD = 10


def flash(vin, vref):
    return sum(1 for threshold in (-5, -3, -1, 1, 3, 5) if vin > threshold * vref / 8)


def tone(vref, points=SFDR_POINTS, cycles=SFDR_CYCLES, lead=SFDR_LEAD):
    """A coherently sampled full-scale sine with its flash codes, led by a few conversions at its start."""
    index = np.arange(-lead, points)
    vin = schedule.FULL_SCALE * np.sin(2 * np.pi * cycles * index / points)
    return [(float(v), flash(v, vref)) for v in vin]


def reconstruct(held, conversions, vref):
    return np.array([(residue + (code - 3) * vref) / 4 for residue, (_, code) in zip(held, conversions)])


def sfdr_db(signal, cycles):
    """Spurious-free dynamic range of a coherently sampled tone in bin cycles."""
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size < 2 * cycles + 2 or not np.all(np.isfinite(signal)):
        raise ValueError("the tone record is too short or not finite")
    power = np.abs(np.fft.rfft(signal - signal.mean())) ** 2
    fundamental = power[cycles]
    spurs = np.delete(power[1:], cycles - 1)
    if not fundamental > 0:
        raise ValueError("the tone record has no fundamental")
    return float(10 * np.log10(fundamental / max(spurs.max(), fundamental * 1e-30)))


def model_sfdr(folder, parameters_path, vref):
    conversions = tone(vref)
    held = run_model(folder, parameters_path, conversions, MODES["imaging"], vref, "tone")
    signal = reconstruct(held, conversions, vref)[SFDR_LEAD:]
    return sfdr_db(signal, SFDR_CYCLES)


def figures(folder, env):
    folder = Path(folder)
    vref = float(env["SIGNOFF_VREFP"]) - float(env["SIGNOFF_VREFN"])
    # the five transistor runs are independent. this bench starts late in a sign-off,
    # so they run a few at a time, longest first, to keep it from ending alone
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        step_runs = {name: pool.submit(step_run, folder / name, mode, env) for name, mode in reversed(MODES.items())}
        loops = {name: pool.submit(loop_parameters, folder / name, mode, env) for name, mode in reversed(MODES.items())}
        transfer = pool.submit(transfer_residues, folder / "transfer", env)

    parameters, usages = {}, {}
    for name, mode in MODES.items():
        linear, usages[f"loop {name}"] = loops[name].result()
        timeline, data, usages[f"steps {name}"] = step_runs[name].result()
        parameters[name] = linear | step_figures(timeline, mode, data, float(env["SIGNOFF_VDD"]), linear)
    residues, nextstage, usages["transfer"] = transfer.result()

    parameters_path = folder / "tenpull_model.params"
    write_parameters(parameters_path, parameters)
    read_parameters(parameters_path)
    agree = agreement(folder, parameters_path, residues, vref)
    sfdr = model_sfdr(folder, parameters_path, vref)

    # the next stage's own sampling error, which the model leaves out
    sampling = max(abs(nextstage[label] - residues[label]) for label in residues)
    print(f"* next stage against end of hold: largest difference {1e3 * sampling:.3f} mV")

    results = {"agree_mv": 1e3 * agree, "sfdr_db": sfdr}
    for name, values in parameters.items():
        short = "img" if name == "imaging" else "mon"
        results |= {f"{key}_{short}": value for key, value in values.items()}
    results["cpu_s"] = sum(usage["cpu"] for usage in usages.values())
    return results


def main(argv=None):
    try:
        env = environment()
    except SystemExit as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    try:
        return post.report("model", lambda: figures(Path(env["SIGNOFF_DIR"]), env))
    except (RuntimeError, subprocess.SubprocessError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
