import shutil
from pathlib import Path

import pytest

from tenpull import flow

CASES = Path(__file__).parent / "cases" / "flow"
LOG = Path("logs") / flow.STAGE / "5_2_route.log"
DRC = Path("reports") / flow.STAGE / "5_route_drc.rpt"
ANTENNA = Path("reports") / flow.STAGE / "drt_antennas.log"
SLOW = Path("stage_ctrl") / "timing_slow.rpt"
FAST = Path("stage_ctrl") / "timing_fast.rpt"


def place(work, target, case=None, text=""):
    path = work / target
    path.parent.mkdir(parents=True, exist_ok=True)
    if case is None:
        path.write_text(text)
    else:
        shutil.copy(CASES / case, path)


@pytest.fixture
def clean(tmp_path):
    # a clean route leaves both of its reports empty
    place(tmp_path, LOG, "route_clean.log")
    place(tmp_path, DRC)
    place(tmp_path, ANTENNA)
    place(tmp_path, SLOW, "timing_slow.rpt")
    place(tmp_path, FAST, "timing_fast.rpt")
    return tmp_path


def test_clean_route_and_worst_slack_of_both_corners(clean):
    figures = flow.figures(clean)
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(8.420509, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.106434, abs=1e-6)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.575502, abs=1e-6)


def test_route_and_antenna_violations_add_up(clean):
    place(clean, LOG, "route_dirty.log")
    place(clean, DRC, "drc_two.rpt")
    place(clean, ANTENNA, "antenna_one.log")
    figures = flow.figures(clean)
    assert (figures["drc_violations"], figures["antenna_violations"], figures["route_violations"]) == (2, 1, 3)


def test_main_prints_the_figures(clean, capsys):
    assert flow.main([str(clean)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "route_violations = 0" in lines
    assert "setup_slack_ns = 8.42051" in lines
    assert "hold_slack_ns = 0.106434" in lines


@pytest.mark.parametrize("target", [LOG, DRC, ANTENNA, SLOW, FAST])
def test_missing_report_fails(clean, target, capsys):
    (clean / target).unlink()
    assert flow.main([str(clean)]) == 1
    assert "is missing" in capsys.readouterr().err


def test_report_that_disagrees_with_the_log_fails(clean):
    place(clean, DRC, "drc_two.rpt")
    with pytest.raises(ValueError, match="lists 2 violations"):
        flow.figures(clean)


def test_antenna_report_that_disagrees_with_the_log_fails(clean):
    place(clean, ANTENNA, "antenna_one.log")
    with pytest.raises(ValueError, match="lists 1 nets"):
        flow.figures(clean)


def test_route_log_without_counts_fails(clean):
    place(clean, LOG, text="[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ValueError, match="no count"):
        flow.figures(clean)


@pytest.mark.parametrize(
    "text, message",
    [
        ("unannotated loaded drivers 0\nworst setup slack 9.4 ns\n", "0 worst hold"),
        ("worst setup slack 9.4 ns\nworst hold slack 0.1 ns\n", "no count"),
        ("unannotated loaded drivers 2\nworst setup slack 9.4 ns\nworst hold slack 0.1 ns\n", "no parasitics"),
        ("Error: cannot read file final.spef.\nunannotated loaded drivers 0\n", "cannot read"),
        ("unannotated loaded drivers 0\nworst setup slack 9.4 ps\nworst hold slack 0.1 ns\n", "0 worst setup"),
        ("unannotated loaded drivers 0\nworst setup slack fast ns\nworst hold slack 0.1 ns\n", "'fast'"),
        ("\x00\x7f garbled \x00\n", "no count"),
    ],
)
def test_garbled_timing_report_fails(clean, text, message):
    place(clean, FAST, text=text)
    with pytest.raises(ValueError, match=message):
        flow.figures(clean)


@pytest.mark.parametrize("value, message", [("1.0000000433293989e+39", "no setup path"), ("INF", "no setup path")])
def test_design_with_no_timed_path_fails(clean, value, message, capsys):
    place(clean, FAST, text=f"unannotated loaded drivers 0\nworst setup slack {value} ns\nworst hold slack 0.1 ns\n")
    assert flow.main([str(clean)]) == 1
    assert message in capsys.readouterr().err
