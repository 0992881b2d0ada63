import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tenpull import loop, measure, raw

CASES = Path(__file__).parent / "cases"
PROBES = ["frequency", "v(gate_p)", "v(sumn)", "i(vbreak_p)", "v(gate_n)", "v(sump)", "i(vbreak_n)", "v(voutp)", "v(voutn)"]


def expected(freq):
    s = 2j * np.pi * freq
    feedback = 1 / (s * 0.25e-12) + 1 / (s * 2.3e-12)
    output = 1 / (1 / 10e6 + s * 0.2e-12 + 1 / feedback)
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
    assert loop.feedback_factor(ratio, voltage, current) == pytest.approx(0.25 / 2.55, rel=2e-3)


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


def simulate(folder, **values):
    deck = (CASES / "loop_coupled.cir").read_text()
    for name, value in values.items():
        deck, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", deck)
        assert count == 1, name
    (folder / "coupled.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "coupled.cir"], cwd=folder, check=True, capture_output=True)
    return {name: raw.load(folder / f"{name}.raw", PROBES) for name in ("dm_v", "dm_i", "cm_v")}


def coupled_beta(cs=2.0, cx=0.05e-3):
    gate = 0.1 + 0.4 * 0.15 / (0.4 + 0.15)
    return (0.25 - cx) / (0.25 + cs + gate + cx)


@pytest.fixture(scope="module")
def coupled(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return simulate(tmp_path_factory.mktemp("coupled"))


def test_feedback_factor_with_a_coupled_second_gate(coupled):
    ratio = loop.return_ratio("dm", coupled["dm_v"], coupled["dm_i"])
    assert loop.feedback_factor(ratio, coupled["dm_v"], coupled["dm_i"]) == pytest.approx(coupled_beta(), rel=1e-3)


def test_return_ratio_over_gain_is_off_by_the_coupling(coupled):
    voltage = coupled["dm_v"]
    ratio = loop.return_ratio("dm", voltage, coupled["dm_i"])
    gain = (voltage["v(voutp)"] - voltage["v(voutn)"]) / (voltage["v(gate_p)"] - voltage["v(gate_n)"])
    assert abs(ratio[0] / gain[0]) > 1.3 * coupled_beta()


def test_feedback_factor_above_the_bound_fails(tmp_path):
    assert coupled_beta(cs=1.0) > loop.BETA_LIMIT
    runs = simulate(tmp_path, cs="1p")
    ratio = loop.return_ratio("dm", runs["dm_v"], runs["dm_i"])
    with pytest.raises(ValueError, match="outside"):
        loop.feedback_factor(ratio, runs["dm_v"], runs["dm_i"])


def test_feedback_factor_needs_a_falling_gain(tmp_path):
    runs = simulate(tmp_path, rout="10k", gm1="1", gm2="1")
    ratio = loop.return_ratio("dm", runs["dm_v"], runs["dm_i"])
    with pytest.raises(ValueError, match="changes too little"):
        loop.feedback_factor(ratio, runs["dm_v"], runs["dm_i"])


def test_garbled_return_ratio_fails(coupled):
    ratio = loop.return_ratio("dm", coupled["dm_v"], coupled["dm_i"])
    ratio[3] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        loop.feedback_factor(ratio, coupled["dm_v"], coupled["dm_i"])


def test_gain_of_the_coupled_gates(coupled):
    freq = coupled["dm_v"]["frequency"]
    gain = loop.differential_gain(coupled["dm_v"], coupled["cm_v"])
    # both gates at 10 kHz into 10 Mohm and 0.2 pF, with cf and cs in series
    s = 2j * np.pi * freq[0]
    load = 1 / 10e6 + s * (0.2e-12 + 0.25e-12 * 2e-12 / 2.25e-12)
    ideal = (1e-3 + 1e-3 * 0.4 / 0.55) / abs(load)
    assert measure.gain_db(freq, gain) == pytest.approx(20 * np.log10(ideal), abs=0.05)


def test_open_loop_gain_agrees_with_the_current_run(coupled):
    freq = coupled["dm_v"]["frequency"]
    gain = loop.open_loop_gain(coupled["dm_v"], coupled["cm_v"], coupled["dm_i"])
    assert measure.gain_db(freq, gain) == pytest.approx(measure.gain_db(freq, loop.differential_gain(coupled["dm_v"], coupled["cm_v"])))


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_open_loop_gain_off_by_a_factor_of_two_fails(coupled, scale):
    voltage = dict(coupled["dm_v"])
    common = dict(coupled["cm_v"])
    for run in (voltage, common):
        for output in ("v(voutp)", "v(voutn)"):
            run[output] = scale * run[output]
    with pytest.raises(ValueError, match="current run"):
        loop.open_loop_gain(voltage, common, coupled["dm_i"])


def common_mode_runs(differential, common, mix):
    """Two voltage runs of an amplifier whose gate common mode adds common times itself to the differential output."""
    runs = []
    for gate_dm, gate_cm in ((1e-3, mix * 1e-3), (0.2 * mix * 1e-3, 0.5)):
        output_dm = differential * gate_dm + common * gate_cm
        output_cm = 0.01 * gate_dm + 0.9 * gate_cm
        runs.append({
            "frequency": np.array([1e4, 1e5]),
            "v(gate_p)": np.full(2, gate_cm + gate_dm / 2, complex),
            "v(gate_n)": np.full(2, gate_cm - gate_dm / 2, complex),
            "v(voutp)": np.full(2, output_cm + output_dm / 2, complex),
            "v(voutn)": np.full(2, output_cm - output_dm / 2, complex),
        })
    return runs


@pytest.mark.parametrize("mix", [5.0, -5.0])
def test_common_mode_at_the_gates_leaves_the_gain(mix):
    dm_run, cm_run = common_mode_runs(4000.0, 40.0, mix)
    gain = loop.differential_gain(dm_run, cm_run)
    assert np.allclose(gain, 4000.0, rtol=1e-9)
    naive = (dm_run["v(voutp)"] - dm_run["v(voutn)"]) / (dm_run["v(gate_p)"] - dm_run["v(gate_n)"])
    assert abs(naive[0] / 4000.0 - 1) > 0.04


def test_gain_needs_two_gate_states():
    dm_run, _ = common_mode_runs(4000.0, 40.0, 5.0)
    with pytest.raises(ValueError, match="independent"):
        loop.differential_gain(dm_run, dict(dm_run))
