"""Run the transient and loop testbenches at the crossed corners and record their figures."""

import argparse
import concurrent.futures
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("sweeps/crossed.toml")
BENCHES = ("transfer", "settle", "startup", "loop")
JOBS = 6
RESULT = re.compile(r"^(?P<bench>\w+) (?P<point>\S+(?: \w+=\S+)*): (?P<summary>.*)$")
FIGURE = re.compile(r"\w+=[-+0-9.eE]+")
ROW = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<text>.*)$")
NETLISTS = re.compile(r"^Not a sign-off\. (?P<netlists>.*); runs in ")


def crossed_corners(config):
    """The corners that the configuration adds to the ones it includes."""
    with open(config, "rb") as stream:
        corners = tomllib.load(stream).get("corner", [])
    if not corners:
        raise SystemExit(f"{config} adds no corner")
    return corners


def simulate(bench, corner, out):
    folder = out / corner / bench
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--out", str(folder), "-j", "1"]
    done = subprocess.run(command, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    return bench, corner, done


def mode_of(point):
    found = re.search(r"\bmode=([01](?:\.0*)?)(?!\S)", point)
    if not found:
        return point
    return "imaging" if float(found[1]) else "monitor"


def rows_of(bench, corner, done):
    """One table row for each run of the bench that signoff printed, or one that says why there is none."""
    lines = done.stdout.splitlines()
    results = [match for line in lines if (match := RESULT.match(line)) and match["bench"] == bench]
    failed = [match for line in lines if (match := ROW.match(line)) and not match["status"].startswith("met")]
    rows = []
    for match in results:
        summary = match["summary"]
        # anything but a list of numeric figures is a failed run, a fault or a missing figure
        outcome = "ran" if all(FIGURE.fullmatch(word) for word in summary.split(", ")) else "failed"
        rows.append((bench, corner, mode_of(match["point"]), outcome, summary.replace("|", r"\|")))
    if not results:
        # a crash of signoff itself or of the command line leaves no result line
        last = (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()[-1][:200]
        rows.append((bench, corner, "both", f"crashed (exit {done.returncode})", last.replace("|", r"\|")))
    misses = [f"{match['row']} {match['status']}: {match['text']}".replace("|", r"\|") for match in failed]
    return rows, misses


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if head.returncode:
        return "unknown (not a git tree)"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def document(benches, corners, table, misses, netlists, started, stamp, pairs=None):
    if len(benches) > 1:
        subject = f"The {', '.join(benches[:-1])} and {benches[-1]} testbenches are"
    else:
        subject = f"The {benches[0]} testbench is"
    lines = ["# Crossed corners", ""]
    lines.append(
        f"{subject} run at corners that the specification's ranges of process, supply and temperature "
        "allow but the locked corners do not hold. The sweep gates nothing. It is run by `make crossed` "
        "from the configuration in `sweeps/crossed.toml`."
    )
    if pairs:
        lines += ["", f"This run covers only the pairs `python3 sweeps/crossed.py --pairs {pairs}`."]
    lines += ["", f"Run of {started:%Y-%m-%d} on commit {stamp}."]
    lines += [f"Netlists as signoff reports them: {'; '.join(sorted(netlists)) or 'not reported'}."]
    lines += ["", "## Corners", ""]
    lines += ["| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |", "| --- | --- | --- | --- | --- |"]
    for corner in corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |")
    lines += ["", "## Results", ""]
    lines += ["| Testbench | Corner | Mode | Result | Figures |", "| --- | --- | --- | --- | --- |"]
    lines += [f"| {' | '.join(row)} |" for row in table]
    lines += ["", "## Rows not met", ""]
    if misses:
        lines += ["| Testbench | Corner | Rows |", "| --- | --- | --- |"]
        lines += [f"| {bench} | {corner} | {'<br>'.join(rows)} |" for bench, corner, rows in misses]
    else:
        lines.append("No row was reported unmet.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--corners", help="a subset of the crossed corners, with commas between them")
    parser.add_argument("--pairs", help="testbench:corner pairs in place of every testbench at every corner, with commas between them")
    parser.add_argument("--out", type=Path, default=Path("build/crossed"))
    parser.add_argument("--output", type=Path, default=Path("doc/crossed_corners.md"))
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)

    corners = crossed_corners(CONFIG)
    if args.corners:
        wanted = args.corners.split(",")
        unknown = sorted(set(wanted) - {corner["name"] for corner in corners})
        if unknown:
            raise SystemExit(f"not a crossed corner: {', '.join(unknown)}")
        corners = [corner for corner in corners if corner["name"] in wanted]
    benches = args.benches.split(",")
    pairs = [(bench, corner["name"]) for bench in benches for corner in corners]
    if args.pairs:
        pairs = [tuple(item.split(":", 1)) for item in args.pairs.split(",")]
        names = {corner["name"] for corner in corners}
        wrong = [f"{bench}:{corner}" for bench, corner in pairs if bench not in BENCHES or corner not in names]
        if wrong:
            raise SystemExit(f"not a testbench and crossed corner: {', '.join(wrong)}")
        benches = list(dict.fromkeys(bench for bench, _ in pairs))
        corners = [corner for corner in corners if corner["name"] in {name for _, name in pairs}]
    jobs = min(args.jobs, JOBS)

    started = datetime.datetime.now()
    # the sources simulated are those when the sweep starts, not when the document is written
    stamp = commit()
    results = {}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        running = [pool.submit(simulate, bench, corner, args.out) for bench, corner in pairs]
        for future in concurrent.futures.as_completed(running):
            bench, corner, done = future.result()
            results[(bench, corner)] = done
            print(f"{bench} at {corner}: exit {done.returncode}", flush=True)

    table, misses, broken = [], [], 0
    netlists = {match["netlists"] for done in results.values() for line in done.stdout.splitlines() if (match := NETLISTS.match(line))}
    for key in pairs:
        rows, missed = rows_of(*key, results[key])
        table += rows
        broken += sum(1 for row in rows if row[3] != "ran")
        if missed:
            misses.append((*key, missed))
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(document(benches, corners, table, misses, netlists, started, stamp, args.pairs))
    print(f"{len(table)} runs written to {args.output}, {broken} of them failed or crashed")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
