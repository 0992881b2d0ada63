"""Input-referred sampled noise, an estimate from .noise at two frozen states.

The hold-state output noise reaches the input through the closed-loop gain
of 4. The track-state noise on the summing nodes is frozen when the top-plate
switches open, and reaches the input scaled by the summing-node capacitance
over CS, which is CF/CS over the measured feedback factor.
"""

import os
import sys
from pathlib import Path

import numpy as np

from tenpull import loop, measure, post, raw, schedule

GAIN = 4.0
CF_OVER_CS = loop.CF_UNITS / loop.CS_UNITS


def figures(folder, mode):
    loop.logic_levels(folder, "noise", schedule.period(mode), loop.transient_of(folder, "noise"))
    hold = raw.load(folder / "noise_hold.raw", ["frequency", "onoise_spectrum"])
    track = raw.load(folder / "noise_track.raw", ["frequency", "onoise_spectrum"])
    voltage = raw.load(folder / "noise_dm_v.raw", loop.probes("dm"))
    current = raw.load(folder / "noise_dm_i.raw", loop.probes("dm"))
    beta = loop.feedback_factor(loop.return_ratio("dm", voltage, current), voltage, current)
    hold_rms = measure.noise_rms(hold["frequency"], np.abs(hold["onoise_spectrum"])) / GAIN
    track_rms = measure.noise_rms(track["frequency"], np.abs(track["onoise_spectrum"])) * CF_OVER_CS / beta
    print(f"* feedback factor {beta:.4f}")
    return {
        "noise_uv": 1e6 * float(np.hypot(hold_rms, track_rms)),
        "hold_uv": 1e6 * hold_rms,
        "track_uv": 1e6 * track_rms,
    }


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    mode = int(float(post.require(os.environ, "SIGNOFF_MODE")))
    return post.report("noise", lambda: figures(folder, mode))


if __name__ == "__main__":
    sys.exit(main())
