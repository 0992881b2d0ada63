import math

import numpy as np
import pytest

from tenpull import ota_gain
from tenpull.ota_gain import GainError, step_gains

T = np.arange(0, 8.05e-6 + 0.5e-9, 1e-9)


def holds(values):
    """A waveform at 0 before the holds, then each value for one hold."""
    index = np.clip(((T - ota_gain.HOLD_START) // ota_gain.HOLD).astype(int), -1, 4)
    return np.where(index < 0, 0.0, np.asarray(values)[np.maximum(index, 0)])


def waves(low, high, drift=2e-4 / 1e-6, offset=1.5e-3):
    vod = holds([0.0, -1.0, 0.0, 1.0, 0.0])
    per_hold = holds([0.0, -1.0 / low, 0.0, 1.0 / high, 0.0])
    return offset + drift * T + per_hold, vod


def test_known_gains_with_drift():
    vid, vod = waves(3000.0, 1500.0)
    low, high = step_gains(T, vid, vod)
    assert low == pytest.approx(3000.0, rel=1e-3)
    assert high == pytest.approx(1500.0, rel=1e-3)


def test_worst_step_in_either_order(tmp_path, monkeypatch, capsys):
    for low, high in ((3000.0, 1500.0), (1500.0, 3000.0)):
        vid, vod = waves(low, high)
        data = {"time": T, "v(inp)": vid, "v(inn)": np.zeros_like(T), "v(outp)": vod, "v(outn)": np.zeros_like(T)}
        monkeypatch.setattr(ota_gain.raw, "load", lambda path, names: data)
        ota_gain.main(tmp_path)
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["dcgain_db"]) == pytest.approx(20 * math.log10(1500.0), abs=0.01)


def test_swapped_sign_fails():
    vid, vod = waves(-2000.0, -2000.0)
    with pytest.raises(GainError, match="no positive gain"):
        step_gains(T, vid, vod)


def test_output_that_did_not_move_fails():
    vid, _ = waves(2000.0, 2000.0)
    with pytest.raises(GainError, match="did not follow"):
        step_gains(T, vid, np.zeros_like(T))


def test_short_run_fails():
    vid, vod = waves(2000.0, 2000.0)
    short = T < 7e-6
    with pytest.raises(GainError, match="outside the run"):
        step_gains(T[short], vid[short], vod[short])


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        ota_gain.main(tmp_path)


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / "ota_gain.raw").write_bytes(b"Title: ota gain\nNo. Variables: 5\n\x00\x13garbage")
    with pytest.raises(SystemExit, match="ota_gain:"):
        ota_gain.main(tmp_path)
