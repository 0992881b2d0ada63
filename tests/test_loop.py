import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tenpull import loop, measure, raw

CASES = Path(__file__).parent / "cases"


def expected(freq):
    s = 2j * np.pi * freq
    feedback = 1 / (s * 0.25e-12) + 1 / (s * 2.3e-12)
    output = 1 / (1 / 100e3 + s * 0.2e-12 + 1 / feedback)
    return 1e-3 * output * 0.25 / 2.55


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("loop")
    shutil.copy(CASES / "loop_break.cir", folder)
    subprocess.run(["ngspice", "-b", "loop_break.cir"], cwd=folder, check=True, capture_output=True)
    names = ["frequency", "v(gate_p)", "v(sumn)", "i(vbreak_p)", "v(gate_n)", "v(sump)", "i(vbreak_n)",
             "v(voutp)", "v(voutn)", "v(cm1g)", "v(cm1s)", "i(vbreak_1)"]
    return raw.load(folder / "dm_v.raw", names), raw.load(folder / "dm_i.raw", names)


@pytest.mark.parametrize("name", ["dm", "cmfb1"])
def test_return_ratio_matches_the_known_loop(runs, name):
    voltage, current = runs
    ratio = loop.return_ratio(name, voltage, current)
    target = expected(voltage["frequency"])
    assert np.allclose(ratio, target, rtol=1e-3)


def test_voltage_injection_alone_is_off_by_the_loading(runs):
    voltage, _ = runs
    gate = voltage["v(cm1g)"]
    tv = -voltage["v(cm1s)"] / gate
    assert abs(tv[0] / expected(voltage["frequency"])[0] - 1) > 0.05


def test_feedback_factor_of_the_known_network(runs):
    voltage, current = runs
    ratio = loop.return_ratio("dm", voltage, current)
    assert loop.feedback_factor(ratio, voltage) == pytest.approx(0.25 / 2.55, rel=2e-3)


def test_margin_of_the_known_loop(runs):
    voltage, current = runs
    freq = voltage["frequency"]
    crossover, margin = measure.phase_margin(freq, loop.return_ratio("dm", voltage, current))
    ideal_crossover, ideal_margin = measure.phase_margin(freq, expected(freq))
    assert crossover == pytest.approx(ideal_crossover, rel=1e-2)
    assert margin == pytest.approx(ideal_margin, abs=0.5)


def test_swapped_break_current_is_caught(runs):
    voltage, current = runs
    flipped = dict(current)
    flipped["i(vbreak_1)"] = -current["i(vbreak_1)"]
    ratio = loop.return_ratio("cmfb1", voltage, flipped)
    assert not np.allclose(ratio, expected(voltage["frequency"]), rtol=0.05)


def test_common_mode_of_equal_halves_is_each_half(runs):
    voltage, current = runs
    common_voltage = dict(voltage)
    common_current = dict(current)
    # both halves driven in phase: rebuild the n half from the p half
    for probe_p, probe_n in (("v(gate_p)", "v(gate_n)"), ("v(sumn)", "v(sump)"), ("i(vbreak_p)", "i(vbreak_n)")):
        common_voltage[probe_n] = voltage[probe_p]
        common_current[probe_n] = current[probe_p]
    ratio = loop.return_ratio("cm", common_voltage, common_current)
    assert np.allclose(ratio, expected(voltage["frequency"]), rtol=1e-3)
