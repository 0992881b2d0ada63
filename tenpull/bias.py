"""Start-up time of the bias generator alone, printed as "name = value" lines.

The core current is read as the voltage across the core resistor RS, whose other
end is at ground, over its typical value.
"""

import os
import sys
from pathlib import Path

import numpy as np

from tenpull import measure, post, raw

# res_high_po of 1.41 x 70 um at 325 ohm per square, with its contact heads
RS_OHMS = 16.4e3
BAND = 0.05
# the core is designed for 5 uA, and an unstarted core holds nr at ground
CORE_FLOOR = 2.5e-6
PROBES = ("v(xdut.nr)",)


def start_time(time, current, ramp_end):
    """Time from the end of the supply ramp until the current stays within 5% of its final value."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    final = float(current[-1])
    if not final >= CORE_FLOOR:
        raise ValueError(
            f"core current is {final * 1e6:.3g} uA at the end of the run, below the floor of "
            f"{CORE_FLOOR * 1e6:g} uA, so the core has not started"
        )
    if not time[0] <= ramp_end < time[-1]:
        raise ValueError(f"the ramp ends at {ramp_end!r}, outside the run")
    return measure.stays_within(time, current, final, BAND * final, ramp_end, time[-1]) - ramp_end


def figures(folder, environ):
    ramp = float(post.require(environ, "SIGNOFF_RAMP"))
    data = raw.load(Path(folder) / "bias_startup.raw", ("time",) + PROBES)
    current = data["v(xdut.nr)"] / RS_OHMS
    start = start_time(data["time"], current, ramp)
    return {"start_us": start * 1e6, "core_ua": current[-1] * 1e6}


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    folder = environ.get("SIGNOFF_DIR") or "."
    return post.report("bias", lambda: figures(folder, environ))


if __name__ == "__main__":
    sys.exit(main())
