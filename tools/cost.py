#!/usr/bin/env python3
"""Simulation cost of every testbench of a sign-off run, from ngspice's rusage lines.

Each deck ends with "rusage time totalcputime totiter traniter accept rejected",
so every run.log under FOLDER/spec/BENCH/RUN holds the analysis CPU time, the
wall time, the iterations and the time points of that run. A command bench
keeps the log of each of its ngspice runs in a folder below its own.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

FIELDS = {
    "cpu_s": "Total analysis time (seconds)",
    "wall_s": "Total elapsed time (seconds)",
    "iterations": "Total iterations",
    "transient_iterations": "Transient iterations",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
}
COUNTS = ("iterations", "transient_iterations", "accepted", "rejected")
NUMBER = re.compile(r"[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?")


class CostError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    bench: str
    name: str
    cpu_s: float
    wall_s: float
    iterations: int
    transient_iterations: int
    accepted: int
    rejected: int


def parse_log(text, where):
    """The rusage figures of one run log, each given exactly once."""
    found = {}
    for line in text.splitlines():
        for key, label in FIELDS.items():
            if not line.startswith(label):
                continue
            rest = line[len(label):].strip()
            if not rest.startswith("="):
                raise CostError(f"{where}: garbled rusage line {line!r}")
            value = rest[1:].strip()
            if not NUMBER.fullmatch(value):
                raise CostError(f"{where}: garbled rusage line {line!r}")
            if key in found:
                raise CostError(f"{where}: {label} is given twice")
            found[key] = int(value) if key in COUNTS and value.isdigit() else float(value)
    missing = [label for key, label in FIELDS.items() if key not in found]
    if missing:
        raise CostError(f"{where}: no rusage line for {', '.join(missing)}, so the deck did not finish or lacks rusage")
    wrong = [FIELDS[key] for key in COUNTS if not isinstance(found[key], int)]
    if wrong:
        raise CostError(f"{where}: {', '.join(wrong)} is not a whole number")
    if found["accepted"] > found["iterations"]:
        raise CostError(f"{where}: more accepted time points than iterations")
    return found


def find_runs(folder):
    """Every run of a sign-off folder, with its testbench and run folder names."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CostError(f"{folder}: no such folder")
    runs = []
    # a command bench keeps the log of each of its ngspice runs one folder further down
    logs = [(log, log.parent, log.parent.name) for log in folder.glob("**/spec/*/*/run.log")]
    for log in folder.glob("**/spec/*/*/*/*.log"):
        part = log.parent.name if log.stem == log.parent.name else f"{log.parent.name} {log.stem}"
        logs.append((log, log.parent.parent, f"{log.parent.parent.name}, {part}"))
    for log, run_folder, name in sorted(logs):
        bench = run_folder.parent.name
        # a planted fault's rerun sits under its own folder ahead of spec
        prefix = run_folder.parent.parent.parent.relative_to(folder)
        if str(prefix) != ".":
            bench = f"{bench} ({prefix})"
        figures = parse_log(log.read_text(errors="replace"), log)
        runs.append(Run(bench, name, **figures))
    if not runs:
        raise CostError(f"{folder}: no run.log under spec/BENCH/RUN")
    return runs


def table(runs):
    benches = {}
    for run in runs:
        benches.setdefault(run.bench, []).append(run)
    rows = []
    for bench, group in benches.items():
        largest = max(group, key=lambda run: run.cpu_s)
        rows.append((
            bench,
            len(group),
            sum(run.cpu_s for run in group),
            largest.cpu_s,
            largest.name,
            sum(run.accepted for run in group),
            sum(run.rejected for run in group),
            sum(run.iterations for run in group),
        ))
    rows.sort(key=lambda row: -row[2])
    return rows


def render(runs, each=False):
    lines = ["| Testbench | Runs | CPU s | Largest run s | Largest run | Accepted points | Rejected | Iterations |"]
    lines.append("| --- | ---: | ---: | ---: | --- | ---: | ---: | ---: |")
    rows = table(runs)
    for bench, count, cpu, largest, name, accepted, rejected, iterations in rows:
        lines.append(f"| {bench} | {count} | {cpu:.0f} | {largest:.0f} | {name} | {accepted} | {rejected} | {iterations} |")
    total = sum(row[2] for row in rows)
    lines.append(f"| all | {len(runs)} | {total:.0f} | | | {sum(row[5] for row in rows)} | "
                 f"{sum(row[6] for row in rows)} | {sum(row[7] for row in rows)} |")
    if each:
        lines.append("")
        lines.append("| Testbench | Run | CPU s | Wall s | Accepted points | Rejected | Iterations |")
        lines.append("| --- | --- | ---: | ---: | ---: | ---: | ---: |")
        for run in sorted(runs, key=lambda run: (run.bench, run.name)):
            lines.append(f"| {run.bench} | {run.name} | {run.cpu_s:.1f} | {run.wall_s:.1f} | "
                         f"{run.accepted} | {run.rejected} | {run.iterations} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", type=Path, help="sign-off output folders, such as build/signoff/tenpull")
    parser.add_argument("--runs", action="store_true", help="list every run as well")
    args = parser.parse_args(argv)
    try:
        runs = [run for folder in args.folders for run in find_runs(folder)]
    except CostError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    print(render(runs, args.runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
