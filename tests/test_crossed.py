"""The crossed-corner sweep refuses a testbench or corner it does not hold before it runs anything."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossed", ROOT / "sweeps" / "crossed.py")
crossed = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossed)


def test_unknown_pair_is_refused(monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit, match="not a testbench and crossed corner: loop:no_such_corner, ac:sf_cold_lv"):
        crossed.main(["--pairs", "loop:no_such_corner,ac:sf_cold_lv"])


def test_unknown_corner_is_refused(monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit, match="not a crossed corner: no_such_corner"):
        crossed.main(["--corners", "no_such_corner"])


def test_document_names_the_pairs_and_the_commit_at_the_start():
    import datetime
    corners = [{"name": "sf_cold_lv", "process": "sf", "vdd": 1.7, "temp": -20}]
    table = [("loop", "sf_cold_lv", "imaging", "ran", "pm_deg=60")]
    text = crossed.document(["loop"], corners, table, [], {"Schematic of bias"},
                            datetime.datetime(2026, 12, 20), "abc1234", "loop:sf_cold_lv")
    assert "`python3 sweeps/crossed.py --pairs loop:sf_cold_lv`" in text
    assert "Run of 2026-12-20 on commit abc1234." in text
