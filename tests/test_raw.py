import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tenpull.raw import RawError, load

DECK = Path(__file__).parent / "cases" / "rc_lowpass.cir"
TAU = 1e-9


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # a missing simulator must fail the suite rather than skip it
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    folder = tmp_path_factory.mktemp("rc")
    subprocess.run(
        [ngspice, "-b", str(DECK)], cwd=folder, check=True, capture_output=True, timeout=60
    )
    return folder


def patched(source, target, row, column, value):
    data = bytearray(source.read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    offset = start + (row * 4 + column) * 8
    data[offset : offset + 8] = np.float64(value).tobytes()
    target.write_bytes(bytes(data))
    return target


def test_transient_traces_are_real(runs):
    traces = load(runs / "rc_tran.raw", ["TIME", "v(out)", "I(VDD)"])
    t = traces["TIME"]
    out = traces["v(out)"]

    assert t.dtype == np.float64 and out.dtype == np.float64
    assert t[0] == 0 and t[-1] == pytest.approx(20e-9)
    assert np.all(np.diff(t) > 0)

    # pulse edge is centred at 1.05 ns
    for time in (3e-9, 6e-9):
        expected = 1 - np.exp(-(time - 1.05e-9) / TAU)
        assert np.interp(time, t, out) == pytest.approx(expected, abs=5e-3)
    assert traces["I(VDD)"] == pytest.approx(-1.8 / 10e3, rel=1e-6)


def test_ac_traces_are_complex(runs):
    traces = load(runs / "rc_ac.raw", ["frequency", "v(out)", "v(in)"])
    freq = traces["frequency"]

    assert freq.dtype == np.float64
    assert traces["v(in)"].dtype == np.complex128
    np.testing.assert_allclose(traces["v(out)"], 1 / (1 + 2j * np.pi * freq * TAU), atol=1e-6)


def test_plot_is_chosen_by_its_axis_or_name(runs):
    both = runs / "rc_both.raw"

    assert load(both, ["time", "v(out)"])["v(out)"].dtype == np.float64
    assert load(both, ["frequency", "v(out)"])["v(out)"].dtype == np.complex128
    assert load(both, ["v(out)"], plot="ac analysis")["v(out)"].dtype == np.complex128
    with pytest.raises(RawError, match="several plots"):
        load(both, ["v(out)"])


def test_missing_file(runs):
    with pytest.raises(RawError, match="no such file"):
        load(runs / "absent.raw", ["time"])


def test_empty_file(runs):
    empty = runs / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        load(empty, ["time"])


def test_truncated_file(runs):
    data = (runs / "rc_tran.raw").read_bytes()
    half = runs / "half.raw"
    half.write_bytes(data[: len(data) // 2])
    with pytest.raises(RawError, match="half.raw"):
        load(half, ["time", "v(out)"])


@pytest.mark.parametrize("text", ["Title: rc\nDate: today\n", DECK.read_text()])
def test_text_file(runs, text):
    fake = runs / "fake.raw"
    fake.write_text(text)
    with pytest.raises(RawError, match="fake.raw"):
        load(fake, ["time", "v(out)"])


def test_missing_trace(runs):
    with pytest.raises(RawError, match=r"v\(outp\) not found"):
        load(runs / "rc_tran.raw", ["time", "v(outp)"])


def test_nan_in_trace(runs):
    broken = patched(runs / "rc_tran.raw", runs / "nan.raw", 100, 1, np.nan)
    with pytest.raises(RawError, match="NaN"):
        load(broken, ["time", "v(out)"])


def test_time_not_increasing(runs):
    data = load(runs / "rc_tran.raw", ["time"])["time"]
    broken = patched(runs / "rc_tran.raw", runs / "stall.raw", 100, 0, data[99])
    with pytest.raises(RawError, match="not strictly increasing"):
        load(broken, ["v(out)"])
