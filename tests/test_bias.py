import numpy as np
import pytest

from tenpull import bias, raw

TAU = 0.2e-6
RAMP = 100e-6
CORE = 5e-6


def approach(start, final, points=20000):
    time = np.linspace(0.0, RAMP + 3e-6, points)
    after = np.clip(time - RAMP, 0, None)
    return time, final + (start - final) * np.exp(-after / TAU)


@pytest.mark.parametrize("start", [0.0, 2 * CORE])
def test_start_time_of_a_first_order_approach_from_either_side(start):
    time, current = approach(start, CORE)
    assert bias.start_time(time, current, RAMP) == pytest.approx(TAU * np.log(20), rel=0.01)


def test_start_time_is_zero_when_settled_during_the_ramp():
    time, current = approach(CORE, CORE)
    assert bias.start_time(time, current, RAMP) == 0


def test_core_left_at_zero_fails():
    time, current = approach(0.0, 0.0)
    with pytest.raises(ValueError, match="has not started"):
        bias.start_time(time, current + 1e-12, RAMP)


def test_ramp_end_outside_the_run_fails():
    time, current = approach(0.0, CORE)
    with pytest.raises(ValueError, match="outside the run"):
        bias.start_time(time, current, 2 * RAMP)


def test_figures_read_the_core_resistor(monkeypatch):
    time, current = approach(0.0, CORE)
    monkeypatch.setattr(raw, "load", lambda path, names: {"time": time, "v(xdut.nr)": current * bias.RS_OHMS})
    figures = bias.figures(".", {"SIGNOFF_RAMP": f"{RAMP:g}"})
    assert figures["core_ua"] == pytest.approx(5.0, rel=1e-6)
    assert figures["start_us"] == pytest.approx(TAU * np.log(20) * 1e6, rel=0.01)


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / "bias_startup.raw").write_text("Title: not a raw file\nNo. Variables: 0\n")
    assert bias.main(environ={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_RAMP": "1e-4"}) == 1


def test_missing_raw_file_fails(tmp_path):
    assert bias.main(environ={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_RAMP": "1e-4"}) == 1


def test_missing_ramp_fails(tmp_path):
    with pytest.raises(SystemExit):
        bias.main(environ={"SIGNOFF_DIR": str(tmp_path)})
