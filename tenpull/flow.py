"""Route violations and slack of stage_ctrl, read from the flow's reports."""

import re
import sys
from pathlib import Path

from tenpull import post

STAGE = Path("sky130hd") / "stage_ctrl" / "base"
CORNERS = ("slow", "fast")
# the timer reports a slack of 1e39 ns where it found no path
NO_PATH_NS = 1e6


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    return path.read_text(errors="replace")


def last_count(pattern, text, source):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise ValueError(f"{source} gives no count")
    return int(counts[-1])


def drc_violations(report, log):
    """Violations in the detailed router's last report, which must agree with its log."""
    listed = len(re.findall(r"^violation type:", report, re.MULTILINE))
    logged = last_count(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log, "the route log")
    if listed != logged:
        raise ValueError(f"the DRC report lists {listed} violations and the route log {logged}")
    return listed


def antenna_violations(report, log):
    """Nets in the last antenna report, which must agree with the route log."""
    listed = len(re.findall(r"^Net: ", report, re.MULTILINE))
    logged = last_count(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log, "the route log")
    if listed != logged:
        raise ValueError(f"the antenna report lists {listed} nets and the route log {logged}")
    return listed


def slack(report, corner):
    """Worst setup and hold slack in ns from one corner's timing report."""
    for line in report.splitlines():
        if line.startswith(("Error", "Warning")):
            raise ValueError(f"timing at the {corner} corner: {line.strip()}")
    missed = last_count(r"^unannotated loaded drivers (\d+)$", report, f"timing at the {corner} corner")
    if missed:
        raise ValueError(f"timing at the {corner} corner: {missed} loaded drivers have no parasitics")
    figures = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^worst {check} slack (\S+) ns$", report, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"timing at the {corner} corner gives {len(found)} worst {check} slacks")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"timing at the {corner} corner: worst {check} slack {found[0]!r}") from None
        if abs(value) >= NO_PATH_NS:
            raise ValueError(f"timing at the {corner} corner found no {check} path")
        figures[check] = value
    return figures


def figures(work):
    work = Path(work)
    log = read(work / "logs" / STAGE / "5_2_route.log")
    drc = drc_violations(read(work / "reports" / STAGE / "5_route_drc.rpt"), log)
    antenna = antenna_violations(read(work / "reports" / STAGE / "drt_antennas.log"), log)
    result = {"drc_violations": drc, "antenna_violations": antenna, "route_violations": drc + antenna}
    for corner in CORNERS:
        for check, value in slack(read(work / "stage_ctrl" / f"timing_{corner}.rpt"), corner).items():
            result[f"{check}_slack_{corner}_ns"] = value
    for check in ("setup", "hold"):
        result[f"{check}_slack_ns"] = min(result[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m tenpull.flow WORK_HOME")
    return post.report("flow", lambda: figures(argv[0]))


if __name__ == "__main__":
    sys.exit(main())
