"""Open-loop DC gain of the OTA from the holds of benches/ota_gain.sp.

The deck holds differential outputs of 0, -1 V, 0, +1 V and 0 for one
microsecond each from HOLD_START. Each step is taken against the mean of the
zero holds on either side, which removes a linear drift of the input offset.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from tenpull import measure, raw

HOLD_START = 3.05e-6
HOLD = 1e-6
WINDOW = 400e-9
GUARD = 20e-9
TRACES = ("time", "v(inp)", "v(inn)", "v(outp)", "v(outn)")


class GainError(Exception):
    pass


def hold_means(t, v):
    """Mean of v over the end of each of the five holds."""
    ends = [HOLD_START + (k + 1) * HOLD - GUARD for k in range(5)]
    try:
        return [measure.window_mean(t, v, end - WINDOW, end) for end in ends]
    except ValueError as error:
        raise GainError(f"a hold lies outside the run, which ends at {t[-1]:.3e} s ({error})") from error


def step_gains(t, vid, vod):
    """Gains of the step to -1 V and of the step to +1 V, each against its zero holds."""
    inputs = hold_means(t, vid)
    outputs = hold_means(t, vod)
    gains = []
    for k in (1, 3):
        d_in = inputs[k] - (inputs[k - 1] + inputs[k + 1]) / 2
        d_out = outputs[k] - (outputs[k - 1] + outputs[k + 1]) / 2
        if abs(d_out) < 0.5:
            raise GainError(f"hold {k} moved the output by {d_out:.3f} V, so the loop did not follow the steps")
        if d_in == 0 or d_out / d_in <= 0:
            raise GainError(f"hold {k}: output step {d_out:.4f} V over input step {d_in:.3e} V is no positive gain")
        gains.append(d_out / d_in)
    return gains


def main(folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ".")
    try:
        data = raw.load(folder / "ota_gain.raw", TRACES)
        low, high = step_gains(data["time"], data["v(inp)"] - data["v(inn)"],
                               data["v(outp)"] - data["v(outn)"])
    except (raw.RawError, GainError) as error:
        raise SystemExit(f"ota_gain: {error}")
    print(f"gain_low_db = {20 * math.log10(low):.3f}")
    print(f"gain_high_db = {20 * math.log10(high):.3f}")
    print(f"dcgain_db = {20 * math.log10(min(low, high)):.3f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else None)
