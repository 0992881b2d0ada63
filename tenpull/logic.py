"""Failed checks of the stage_ctrl testbench and unknown outputs of its reset test.

Both testbenches are compiled with Icarus and run in $SIGNOFF_DIR, or in a
temporary folder when that is unset. A testbench that does not compile, stops
with an error, or ends without its one summary line gives no figure, and the
command then fails.
"""

import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "stage_ctrl.sv"
MODEL = ROOT / "model" / "tenpull_model.sv"
PARAMETERS = LOGIC / "typical.params"

# vvp prints this when the testbench calls $finish, and not when it runs out of events
FINISHED = re.compile(r"\$finish called at")
ERROR = re.compile(r"^(ERROR|FATAL)\b", re.MULTILINE)
TAIL_LINES = 12


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class Testbench:
    top: str
    sources: tuple
    summary: str
    plusargs: tuple = ()


TESTBENCHES = (
    Testbench("stage_ctrl_tb", (RTL, MODEL, LOGIC / "stage_ctrl_tb.sv"), "failures", (f"+params={PARAMETERS}",)),
    Testbench("reset_tb", (RTL, LOGIC / "reset_tb.sv"), "reset_unknowns"),
)


def tail(text):
    return "\n".join(text.strip().splitlines()[-TAIL_LINES:])


def summary(text, name):
    """The count on the one line "name = N" that a testbench prints as it ends."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"{len(found)} lines '{name} = N' in the output, one expected")
    if not found[0].isdigit():
        raise LogicError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def result(text, returncode, testbench):
    """The summary count of a finished run, or an error for a run that did not finish cleanly."""
    if returncode != 0:
        raise LogicError(f"{testbench.top} exited with status {returncode}:\n{tail(text)}")
    if ERROR.search(text):
        raise LogicError(f"{testbench.top} reported an error:\n{tail(text)}")
    if not FINISHED.search(text):
        raise LogicError(f"{testbench.top} did not reach its end:\n{tail(text)}")
    return summary(text, testbench.summary)


def run(testbench, folder):
    folder = Path(folder)
    image = folder / f"{testbench.top}.vvp"
    log = folder / f"{testbench.top}.log"

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", testbench.top, "-o", str(image), *map(str, testbench.sources)],
        cwd=folder, capture_output=True, text=True,
    )
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise LogicError(f"iverilog failed on {testbench.top}:\n{tail(compiled.stdout + compiled.stderr)}")

    ran = subprocess.run(["vvp", "-n", str(image), *testbench.plusargs], cwd=folder, capture_output=True, text=True)
    text = ran.stdout + ran.stderr
    log.write_text(text)
    return result(text, ran.returncode, testbench)


def report(folder, testbenches=None):
    status = 0
    for testbench in TESTBENCHES if testbenches is None else testbenches:
        try:
            count = run(testbench, folder)
        except (LogicError, OSError) as error:
            print(f"logic: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{testbench.summary} = {count}")
    return status


def main(environ=None):
    environ = os.environ if environ is None else environ
    folder = environ.get("SIGNOFF_DIR")
    if folder:
        Path(folder).mkdir(parents=True, exist_ok=True)
        return report(folder)
    with tempfile.TemporaryDirectory(prefix="logic-") as scratch:
        return report(scratch)


if __name__ == "__main__":
    sys.exit(main())
