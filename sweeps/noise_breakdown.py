"""Break the noise estimate down by device group, from .noise at one corner."""

import argparse
import datetime
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
from spicelib import RawRead

from sweeps import crossed
from tenpull import frozen, loop, noise, raw

CONFIG = Path("sweeps/noise_breakdown.toml")
BENCH = "noise_breakdown"
STATES = ("hold", "track")

GROUPS = (
    (r"\.xota\.xm1n[pn]\.", "stage 1 NMOS inputs"),
    (r"\.xota\.xm1p[pn]\.", "stage 1 PMOS inputs"),
    (r"\.xota\.xm1c[np][pn]\.", "stage 1 CM pairs"),
    (r"\.xota\.xm1[np]c[pn]\.", "stage 1 cascodes"),
    (r"\.xota\.xm2[np][pn]\.", "stage 2"),
    (r"\.xota\.xm2c[np][pn]\.", "stage 2 CM pairs"),
    (r"\.xota\.", "OTA switches"),
    (r"\.xsampler\.", "sampler switches"),
    (r"\.xcdac\.", "CDAC switches"),
    (r"\.xbias\.", "bias lines"),
    (r"\.xclock\.", "clock generator"),
    (r"^onoise_rin[pn]$", "input source resistors"),
    (r"^onoise\.m\.xnext\.", "next stage"),
)


def deck_text():
    """The noise testbench's frozen deck, writing every device's contribution."""
    text = frozen.deck_text("noise")
    text, count = re.subn(r"^(noise \S+ vinp dec) 20 (1e3 1e10)$", r"\1 10 \2 1", text, flags=re.M)
    if count != len(STATES):
        raise SystemExit(f"expected {len(STATES)} noise lines in the frozen deck, found {count}")
    for state in STATES:
        text = text.replace(f"write noise_{state}.raw onoise_spectrum", f"write noise_{state}.raw all")
    return text


def group_of(name):
    for pattern, group in GROUPS:
        if re.search(pattern, name):
            return group
    return "other"


def contributions(path):
    """Integrated noise power of each device and resistor, with the flicker part of each."""
    names = RawRead(path, verbose=False).get_trace_names()
    # one total a device: the kit's transistors end in their model name, a resistor is bare
    totals = [n for n in names if re.match(r"onoise\.m\..*\.msky130_fd_pr__\w+$", n) or re.match(r"onoise_r[^.]*$|onoise_r\..*\.r\w+$", n)]
    totals = [n for n in totals if not n.endswith(("_1overf", "_thermal"))]
    flicker = {n: n + (".1overf" if n.startswith("onoise.") else "_1overf") for n in totals}
    data = raw.load(path, ["frequency"] + totals + [f for f in flicker.values() if f in names])
    frequency = data["frequency"]
    power = {}
    for name in totals:
        flick = data.get(flicker[name])
        power[name] = (
            float(np.trapezoid(np.abs(data[name]) ** 2, frequency)),
            float(np.trapezoid(np.abs(flick) ** 2, frequency)) if flick is not None else 0.0,
        )
    return power


def table(folder, beta):
    scales = {"hold": 1.0 / noise.GAIN, "track": noise.CF_OVER_CS / beta}
    lines = []
    for state in STATES:
        groups = defaultdict(lambda: [0.0, 0.0])
        for name, (total, flick) in contributions(folder / f"noise_{state}.raw").items():
            groups[group_of(name)][0] += total
            groups[group_of(name)][1] += flick
        whole = sum(total for total, _ in groups.values())
        lines += ["", f"{state.capitalize()} state, input-referred: {1e6 * np.sqrt(whole) * scales[state]:.0f} uV rms.", ""]
        lines += ["| Group | uV rms | Share of power | Flicker share of the group |", "| --- | --- | --- | --- |"]
        for group, (total, flick) in sorted(groups.items(), key=lambda item: -item[1][0]):
            if total < 1e-4 * whole:
                continue
            lines.append(
                f"| {group} | {1e6 * np.sqrt(total) * scales[state]:.1f} | {100 * total / whole:.1f}% | {100 * flick / total:.0f}% |"
            )
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--mode", default="1")
    parser.add_argument("--out", type=Path, default=Path("build/noise_breakdown"))
    parser.add_argument("--output", type=Path, default=Path("doc/noise_breakdown.md"))
    args = parser.parse_args(argv)

    Path("build/stim").mkdir(parents=True, exist_ok=True)
    Path("build/stim/noise_breakdown_frozen.sp").write_text(deck_text())
    # the schematic keeps the device names that the groups are read from
    command = ["signoff", "sim", str(CONFIG), BENCH, "--corner", args.corner, "--at", f"mode={args.mode}",
               "--schematic", "--out", str(args.out), "-j", "1"]
    done = subprocess.run(command, capture_output=True, text=True)
    runs = sorted(args.out.glob(f"spec/{BENCH}/*/noise_hold.raw"))
    if done.returncode != 0 or len(runs) != 1:
        print(done.stdout + done.stderr, file=sys.stderr)
        raise SystemExit(f"noise breakdown: the run failed or left {len(runs)} results")
    folder = runs[0].parent

    voltage = raw.load(folder / "noise_dm_v.raw", loop.probes("dm"))
    current = raw.load(folder / "noise_dm_i.raw", loop.probes("dm"))
    beta = loop.feedback_factor(loop.return_ratio("dm", voltage, current), voltage, current)

    mode = "imaging" if float(args.mode) else "monitor"
    lines = [
        "# Noise breakdown",
        "",
        f"The noise estimate of the noise testbench split by device group, at {args.corner} in {mode} mode, "
        f"run by `make noise-breakdown` on {datetime.date.today().isoformat()} at commit {crossed.commit()}. It is an estimate from .noise at the frozen hold and track "
        "states, integrated from 1 kHz to 10 GHz, on the schematics (the OTA not extracted, so that its devices keep "
        f"their names), and it is not a CI gate. The hold state is referred to the input through the gain of 4, the track state "
        f"through CF/CS over the measured feedback factor ({beta:.4f}).",
    ]
    lines += table(folder, beta)
    args.output.write_text("\n".join(lines) + "\n")
    print(f"noise breakdown written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
