"""The datasheet figures read the waves as the testbenches do, and refuse a run that is not there."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tenpull import post, raw, schedule
from test_post import ENVIRON, PHI2_DELAY, decaying, held_waves, settle_waves, startup_waves, synthetic_run

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


@pytest.mark.parametrize("label, final", [("rise", 1.0), ("fall", -1.0)])
def test_settle_trace_of_a_known_step(label, final):
    run = post.Run("settle", environ=ENVIRON)
    waves = settle_waves(run, {"rise": 4e-9, "fall": 4e-9})
    time, residue, value, window = plots.settle_trace(synthetic_run("settle", waves), waves, label)
    assert value == pytest.approx(final, abs=1e-6)
    assert time[0] == pytest.approx(-2e-9, abs=0.06e-9)
    assert window == pytest.approx(run.period / 2 - PHI2_DELAY - 1e-9, abs=0.06e-9)
    # first order from phi2 rising, read at 8 ns
    assert np.interp(8e-9, time, residue) == pytest.approx(final * (1 - np.exp(-2)), rel=0.01)
    assert np.interp(-1e-9, time, residue) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("rise, fall", [(29.8, 12.0), (12.0, 29.8)])
def test_slowest_step_in_either_order(rise, fall):
    figures = {"rise_ns": rise, "rise_same_ns": 5.0, "fall_ns": fall, "fall_same_ns": 4.0}
    assert plots.slowest_step(figures) == ("rise" if rise > fall else "fall", 29.8)


def test_level_shift_fractions_of_a_known_decay():
    run = post.Run("startup", environ=ENVIRON)
    shift = decaying(-0.6, 0.0, 0.8)
    waves = startup_waves(run, shift, np.full(60, -0.2))
    cycles = [c for c in run.timeline if c.conversion is not None]
    fractions = plots.level_shift_fractions(run, waves, cycles)
    assert len(fractions) == len(post.LEVEL_SHIFTS)
    for fraction in fractions.values():
        # a negative shift rises towards +1 as a fraction of itself
        assert fraction[0] == pytest.approx(0.0, abs=1e-9)
        assert fraction[10] == pytest.approx(shift[10] / shift[-1], rel=1e-9)
        assert fraction[10] == pytest.approx(1 - 0.8**10, rel=1e-5)
        assert fraction[-1] == pytest.approx(1.0)


def test_level_shift_ending_at_zero_fails():
    run = post.Run("startup", environ=ENVIRON)
    waves = startup_waves(run, np.zeros(60), np.full(60, -0.2))
    cycles = [c for c in run.timeline if c.conversion is not None]
    with pytest.raises(plots.PlotError, match="ends at zero"):
        plots.level_shift_fractions(run, waves, cycles)


def test_transfer_errors_keep_their_sign():
    run = post.Run("transfer", environ=ENVIRON)
    values = {
        c.conversion.label: schedule.ideal_residue(c.conversion.vin, c.conversion.code) + 1e-3 * (c.conversion.code - 2)
        for c in run.measured()
    }
    rows = plots.transfer_errors(run, held_waves(run, values))
    assert len(rows) == 24
    for vin, code, error in rows:
        assert error == pytest.approx(1e-3 * (code - 2), abs=1e-9)
    assert {code for _, code, _ in rows} == set(range(schedule.LEVELS))
    assert min(vin for vin, _, _ in rows) == -1.0 and max(vin for vin, _, _ in rows) == 1.0


def test_locked_limits_and_corners():
    assert plots.limit("settle_img") == 40
    assert plots.limit("settle_mon") == 160
    assert plots.limit("phase_margin", "min") == 55
    with pytest.raises(plots.PlotError):
        plots.limit("phase_margin")
    assert plots.environ("ss_hot", 1) == {
        "SIGNOFF_MODE": "1", "SIGNOFF_VDD": "1.7", "SIGNOFF_VREFP": "1.35", "SIGNOFF_VREFN": "0.35"}
    with pytest.raises(plots.PlotError, match="no corner"):
        plots.environ("sf_cold", 1)


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS_FOLDER", tmp_path)
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    with pytest.raises(plots.PlotError, match="no such run folder"):
        plots.run_folder("settle", "tt", 1)
    folder = tmp_path / "settle_tt" / "spec" / "settle" / "tt_mode_1"
    folder.mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="did not pass"):
        plots.stamp("settle", "tt")
    run = post.Run("settle", plots.run_folder("settle", "tt", 1), plots.environ("tt", 1))
    with pytest.raises(raw.RawError, match="no such file"):
        run.load(("v(voutp)",))
    (folder / "settle.raw").write_text("Title: not a raw file\nNo. Variables: 0\n")
    with pytest.raises(raw.RawError):
        run.load(("v(voutp)",))
    with pytest.raises(raw.RawError, match="no such file"):
        plots.loop_response(folder, 1)
