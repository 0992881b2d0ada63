from pathlib import Path

import pytest

from tenpull import logic

CASES = Path(__file__).parent / "cases" / "logic"


def case(name, summary="failures", plusargs=()):
    return logic.Testbench(f"{name}_tb", (CASES / f"{name}_tb.sv",), summary, plusargs)


def test_summary_reads_the_count():
    assert logic.summary("conversions = 475\nfailures = 3\n", "failures") == 3


def test_summary_is_not_taken_from_a_longer_name():
    with pytest.raises(logic.LogicError, match="0 lines"):
        logic.summary("reset_failures = 0\n", "failures")


def test_missing_summary_fails():
    with pytest.raises(logic.LogicError, match="0 lines"):
        logic.summary("conversions = 475\n", "failures")


def test_repeated_summary_fails():
    with pytest.raises(logic.LogicError, match="2 lines"):
        logic.summary("failures = 0\nfailures = 1\n", "failures")


def test_summary_that_is_not_a_count_fails():
    with pytest.raises(logic.LogicError, match="not a count"):
        logic.summary("failures = x\n", "failures")


def test_finished_run_gives_its_count(tmp_path):
    assert logic.run(case("counting"), tmp_path) == 2
    assert (tmp_path / "counting_tb.log").exists()


def test_crash_after_the_summary_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="exited with status"):
        logic.run(case("crash"), tmp_path)


def test_run_without_summary_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="0 lines"):
        logic.run(case("silent"), tmp_path)


def test_run_that_stops_without_finish_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="did not reach its end"):
        logic.run(case("unfinished"), tmp_path)


def test_reported_error_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="reported an error"):
        logic.run(case("error"), tmp_path)


def test_compile_error_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.run(case("broken"), tmp_path)


def test_model_without_its_parameter_file_fails(tmp_path):
    testbench = logic.TESTBENCHES[0]
    missing = logic.Testbench(testbench.top, testbench.sources, testbench.summary, (f"+params={tmp_path / 'none'}",))
    with pytest.raises(logic.LogicError, match="exited with status"):
        logic.run(missing, tmp_path)


def test_report_prints_the_good_figure_and_fails_for_the_other(tmp_path, capsys):
    status = logic.report(tmp_path, (case("counting"), case("crash", summary="reset_unknowns")))
    out, err = capsys.readouterr()
    assert status == 1
    assert out == "failures = 2\n"
    assert "crash_tb exited" in err


def test_main_runs_in_the_given_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "TESTBENCHES", (case("counting"),))
    assert logic.main({"SIGNOFF_DIR": str(tmp_path / "run")}) == 0
    assert (tmp_path / "run" / "counting_tb.log").exists()
    assert capsys.readouterr().out == "failures = 2\n"
