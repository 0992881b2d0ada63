"""The cost table adds up ngspice's rusage lines and refuses a log without them."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cost"
SPEC = importlib.util.spec_from_file_location("cost", ROOT / "tools" / "cost.py")
cost = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cost)


def place(folder, bench, run, case, prefix="."):
    target = folder / prefix / "spec" / bench / run
    target.mkdir(parents=True)
    shutil.copy(CASES / case, target / "run.log")


def test_figures_of_one_log():
    figures = cost.parse_log((CASES / "short.log").read_text(), "short.log")
    assert figures == {
        "cpu_s": 120.25,
        "wall_s": 131.406,
        "iterations": 30001,
        "transient_iterations": 29950,
        "accepted": 6012,
        "rejected": 17,
    }


@pytest.mark.parametrize("first, second", [("short.log", "long.log"), ("long.log", "short.log")])
def test_totals_and_largest_run_in_either_order(tmp_path, first, second):
    place(tmp_path, "settle", "tt_mode_0", first)
    place(tmp_path, "settle", "tt_mode_1", second)
    place(tmp_path, "power", "tt_mode_1", "short.log")
    rows = cost.table(cost.find_runs(tmp_path))
    assert rows[0] == ("settle", 2, 420.75, 300.5, "tt_mode_0" if first == "long.log" else "tt_mode_1", 21032, 57, 100003)
    assert rows[1] == ("power", 1, 120.25, 120.25, "tt_mode_1", 6012, 17, 30001)


def test_fault_rerun_is_its_own_row(tmp_path):
    place(tmp_path, "transfer", "tt_mode_1", "short.log")
    place(tmp_path, "transfer", "tt_mode_1", "long.log", prefix="faults/ota_output_bus")
    benches = {row[0]: row[2] for row in cost.table(cost.find_runs(tmp_path))}
    assert benches == {"transfer": 120.25, "transfer (faults/ota_output_bus)": 300.5}


def test_command_bench_runs_one_folder_down(tmp_path):
    run = tmp_path / "spec" / "model" / "tt"
    for part, case in (("imaging/loop.log", "short.log"), ("transfer/transfer.log", "long.log")):
        (run / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, run / part)
    (run / "command.log").write_text("agree_mv = 0.4\n")
    runs = cost.find_runs(tmp_path)
    assert sorted(r.name for r in runs) == ["tt, imaging loop", "tt, transfer"]
    assert cost.table(runs) == [("model", 2, 420.75, 300.5, "tt, transfer", 21032, 57, 100003)]


def test_log_without_rusage_fails(tmp_path, capsys):
    place(tmp_path, "settle", "tt_mode_1", "short.log")
    place(tmp_path, "startup", "tt_mode_1", "unfinished.log")
    assert cost.main([str(tmp_path)]) == 1
    assert "no rusage line for Total analysis time" in capsys.readouterr().err


def test_garbled_log_fails(tmp_path):
    place(tmp_path, "settle", "tt_mode_1", "garbled.log")
    with pytest.raises(cost.CostError, match="garbled rusage line 'Accepted timepoints = 60l2'"):
        cost.find_runs(tmp_path)


def test_repeated_line_fails():
    text = (CASES / "short.log").read_text() + "Total iterations = 5\n"
    with pytest.raises(cost.CostError, match="Total iterations is given twice"):
        cost.parse_log(text, "twice")


def test_fractional_count_fails():
    text = (CASES / "short.log").read_text().replace("Rejected timepoints = 17", "Rejected timepoints = 17.5")
    with pytest.raises(cost.CostError, match="Rejected timepoints is not a whole number"):
        cost.parse_log(text, "fraction")


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(cost.CostError, match="no run.log"):
        cost.find_runs(tmp_path)
    with pytest.raises(cost.CostError, match="no such folder"):
        cost.find_runs(tmp_path / "absent")
