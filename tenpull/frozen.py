"""Frozen hold-state networks of the loop and noise testbenches.

The capacitor-held nodes have no DC operating point of their own. Each is
tied through a 1 GH inductor to a source that follows, for DC only, the node
it is coupled to, offset by the difference seen in the transient, so the
operating point reproduces the transient state and every capacitive path is
still open at the frequencies of interest.
"""

import sys
from dataclasses import dataclass

from tenpull import schedule, stimulus

TIE_HENRIES = 1e9
AC_SWEEP = "dec 20 1e4 1e10"
SNAPSHOT_BEFORE_EDGE = 3e-9
OTA = "xdut.xcore.xota."
CDAC = "xdut.xcore.xcdac."
SAMPLER = "xdut.xcore.xsampler."
CONTROL = "xdut.xcore.xcontrol."


@dataclass(frozen=True)
class Tie:
    node: str
    follows: tuple = ()


def mean(*nodes):
    return tuple((node, 1.0 / len(nodes)) for node in nodes)


# the summing nodes follow only the differential output for dc, because a unity
# common-mode path would close a positive loop far stronger than the one cf makes
TIES = (
    Tie("sump", (("voutp", 0.5), ("voutn", -0.5))),
    Tie("sumn", (("voutn", 0.5), ("voutp", -0.5))),
    Tie(OTA + "gp1p", mean("gate_p")),
    Tie(OTA + "gp1n", mean("gate_n")),
    Tie(OTA + "gp2p", mean(OTA + "x1p")),
    Tie(OTA + "gp2n", mean(OTA + "x1n")),
    Tie(OTA + "gc1", mean("cm1g")),
    Tie(OTA + "gc2", mean("cm2g")),
    Tie("cm1s", mean(OTA + "x1p", OTA + "x1n")),
    Tie("cm2s", mean("voutp", "voutn")),
    Tie(SAMPLER + "botp"),
) + tuple(Tie(f"{CDAC}store{line}") for line in range(1, 7)) + tuple(
    # stage_ctrl restarts in an operating point, so its output lines are held too
    Tie(f"{CONTROL}{line}_line") for line in ("code0", "code1", "code2", "img", "preset", "ready")
)

# the preset and mode lines as the amplifier and bias generator see them
LOGIC_LEVELS = ("xdut.xcore.pre", "xdut.xcore.img")
OBSERVED = ("voutp", "voutn", OTA + "x1p", OTA + "x1n") + LOGIC_LEVELS

SOURCES = (
    ("vsupply", "vdd_drive"),
    ("vrefp", "vrefp_drive"),
    ("vrefn", "vrefn_drive"),
    ("vmode", "mode_drive"),
    ("vreset", "reset_drive"),
    ("vsupply_next", "vddn"),
    ("vcm_next", "vcmn_drive"),
    ("vclk", "clk_drive"),
    ("vearly", "next_early"),
    ("vinp", "vinp_drive"),
    ("vinn", "vinn_drive"),
) + tuple((f"vt{line}", f"t{line}_drive") for line in range(1, 7))


@dataclass(frozen=True)
class Break:
    source: str
    gate: str
    sense: str
    injector: str
    phase: int


DIFFERENTIAL = (
    Break("vbreak_p", "gate_p", "sumn", "iinject_p", 0),
    Break("vbreak_n", "gate_n", "sump", "iinject_n", 180),
)
LOOPS = {
    "dm": DIFFERENTIAL,
    "cm": tuple(Break(b.source, b.gate, b.sense, b.injector, 0) for b in DIFFERENTIAL),
    "cmfb1": (Break("vbreak_1", "cm1g", "cm1s", "iinject_1", 0),),
    "cmfb2": (Break("vbreak_2", "cm2g", "cm2s", "iinject_2", 0),),
}
BREAKS = DIFFERENTIAL + LOOPS["cmfb1"] + LOOPS["cmfb2"]


def snapshots(bench):
    timeline = schedule.timeline(bench)
    if bench == "loop":
        return [
            (label, schedule.labelled(timeline, label).end + -SNAPSHOT_BEFORE_EDGE)
            for label in ("minus", "zero", "plus")
        ]
    hold = schedule.labelled(timeline, "hold")
    track = timeline[hold.index + 1].rise
    return [
        ("hold", hold.end + -SNAPSHOT_BEFORE_EDGE),
        ("track", schedule.Time(track.cycles + 0.25, track.seconds)),
    ]


def volts(node):
    return f"v({node})"


def network(bench):
    lines = ["* stage with its amplifier inputs and cmfb loops open for ac"]
    ports = "vdd vss vinp vinn clk vrefp vrefn t1 t2 t3 t4 t5 t6 mode rst_n voutp voutn code0 code1 code2 ready"
    lines.append(f"xdut {ports.replace('vss', '0', 1)}")
    lines.append("+ sump sumn gate_p gate_n cm1s cm1g cm2s cm2g tenpull_open")
    lines.append(f".subckt tenpull_open {ports}")
    lines.append("+ sump sumn gate_p gate_n cm1s cm1g cm2s cm2g")
    lines.append(f"xcore {ports}")
    lines.append("+ sump sumn gate_p gate_n cm1s cm1g cm2s cm2g tenpull_core")
    lines.append(".ends tenpull_open")
    lines.append("* breaks, closed for dc")
    for brk in BREAKS:
        lines.append(f"{brk.source} {brk.gate} {brk.sense} dc 0 ac 0")
        lines.append(f"{brk.injector} 0 {brk.gate} dc 0 ac 0")
    lines.append("* time points on the snapshots")
    marks = []
    for level, (_, time) in enumerate(snapshots(bench)):
        marks.append(f"{time.spice()} {level % 2} {(time + 1e-12).spice()} {1 - level % 2}")
    lines.append("vmark mark 0 pwl(0 0 " + " ".join(marks) + ")")
    lines.append("rmark mark 0 1meg")
    lines.append("* ties of the capacitor-held nodes")
    for index, tie in enumerate(TIES):
        lines.append(f"ltie{index} {tie.node} tie{index} {TIE_HENRIES:g}")
        if tie.follows:
            # linear sources in series give the weighted sum of the followed nodes
            lines.append(f"vtie{index} tie{index} follow{index}_0 dc 0")
            for number, (node, weight) in enumerate(tie.follows):
                below = f"follow{index}_{number + 1}" if number + 1 < len(tie.follows) else "0"
                lines.append(f"etie{index}_{number} follow{index}_{number} {below} {node} 0 {weight:g}")
        else:
            lines.append(f"vtie{index} tie{index} 0 dc 0")
    return lines


def saved_nodes():
    nodes = {tie.node for tie in TIES} | set(OBSERVED) | {"period_node"}
    for tie in TIES:
        nodes.update(node for node, _ in tie.follows)
    nodes.update(drive for _, drive in SOURCES)
    return sorted(nodes)


def freeze(bench, index, time):
    # the marker source puts a time point on the snapshot, and indexing instead of
    # meas keeps these values out of the printed figures
    lines = ["setplot tran1", f"let snapshot = {time.cycles:.6g} * per + {time.seconds:.6g}"]
    lines.append("let at = mean(time lt (snapshot - 1p)) * length(time)")
    for name, drive in SOURCES:
        lines.append(f"let level_{name} = v({drive})[at]")
        lines.append(f"alter {name} dc = $&level_{name}")
    for number, tie in enumerate(TIES):
        lines.append(f"let held{number} = {volts(tie.node)}[at]")
        terms = []
        for follow, (node, weight) in enumerate(tie.follows):
            lines.append(f"let follow{number}_{follow} = {volts(node)}[at]")
            terms.append(f"{weight:g} * follow{number}_{follow}")
        lines.append(f"let offset{number} = held{number} - ({' + '.join(terms) or '0'})")
        lines.append(f"alter vtie{number} dc = $&offset{number}")
    lines.append("op")
    probes = [volts(node) for node in [tie.node for tie in TIES] + list(OBSERVED)]
    probes += [f"i(vtie{number})" for number in range(len(TIES))]
    lines.append(f"write {bench}_op{index}.raw " + " ".join(probes))
    return lines


def ac_probes(loop):
    probes = []
    for brk in LOOPS[loop]:
        probes += [volts(brk.gate), volts(brk.sense), f"i({brk.source})"]
    return probes + ["v(voutp)", "v(voutn)"]


def inject(loop, kind, magnitude):
    lines = []
    share = 1.0 / len(LOOPS[loop]) if magnitude else 0.0
    for brk in LOOPS[loop]:
        element = brk.source if kind == "v" else brk.injector
        lines.append(f"alter @{element}[acmag] = {share:g}")
        lines.append(f"alter @{element}[acphase] = {brk.phase}")
    return lines


def loop_runs(index):
    lines = []
    for loop in LOOPS:
        for kind in ("v", "i"):
            lines += inject(loop, kind, 1)
            lines.append(f"ac {AC_SWEEP}")
            lines.append(f"write loop_{loop}_{kind}{index}.raw " + " ".join(ac_probes(loop)))
            lines += inject(loop, kind, 0)
    return lines


def noise_runs(index, label):
    lines = []
    if label == "hold":
        for kind in ("v", "i"):
            lines += inject("dm", kind, 1)
            lines.append(f"ac {AC_SWEEP}")
            lines.append(f"write noise_dm_{kind}.raw " + " ".join(ac_probes("dm")))
            lines += inject("dm", kind, 0)
        output = "v(voutp,voutn)"
    else:
        output = "v(sump,sumn)"
    # .noise wants an ac value on its input source, which only its input-referred output uses
    lines.append("alter @vinp[acmag] = 1")
    # the save list would keep the noise spectra out of the noise plot
    lines.append("delete all")
    lines.append(f"noise {output} vinp dec 20 1e3 1e10")
    lines.append("setplot previous")
    lines.append(f"write noise_{label}.raw onoise_spectrum")
    return lines


def control(bench):
    currents = [f"i(vtie{number})" for number in range(len(TIES))] + [f"i({brk.source})" for brk in BREAKS]
    probes = [volts(node) for node in saved_nodes()] + currents
    lines = [".control", "set num_threads=1", "save " + " ".join(probes), "run"]
    lines.append(f"write {bench}_tran.raw " + " ".join(volts(node) for node in saved_nodes()))
    lines.append("let per = v(period_node)[0]")
    for index, (label, time) in enumerate(snapshots(bench)):
        lines.append(f"* {label}")
        lines += freeze(bench, index, time)
        lines += loop_runs(index) if bench == "loop" else noise_runs(index, label)
    lines.append("rusage time totalcputime totiter traniter accept rejected")
    lines.append(".endc")
    return lines


def deck_text(bench):
    lines = [f"* generated by tenpull/frozen.py for the {bench} testbench, do not edit"]
    lines += network(bench) + control(bench)
    return "\n".join(lines) + "\n"


def main(argv=None):
    return stimulus.write_decks(argv, __doc__.splitlines()[0], ["loop", "noise"], deck_text, "_frozen")


if __name__ == "__main__":
    sys.exit(main())
