import math
import shutil

import numpy as np
import pytest

from tenpull import model

NOMINAL = {
    "a0": 1.0e4,
    "gbw": 1.0e8,
    "beta": 0.1,
    "coupling": 0.0,
    "slew": 1.0e10,
    "offset": 0.0,
    "ripple": 0.0,
    "memory": 0.0,
    "delay": 2.0e-9,
}
HOLD = 50e-9


@pytest.fixture(autouse=True)
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")


def parameters(tmp_path, **changes):
    values = NOMINAL | changes
    path = tmp_path / "params.txt"
    lines = [f"{mode} {name} {values[name]!r}" for mode in model.MODES for name in model.NAMES]
    path.write_text("# test\n" + "\n".join(lines) + "\n")
    return path


def held(tmp_path, path, conversions):
    # the first conversions are preset, as in the transistor testbenches
    lead = [(0.0, 3)] * 4
    values = model.run_model(tmp_path, path, lead + conversions, 1, 1.0, "case")
    return values[len(lead):]


def exponential(target, tau, duration):
    return target * (1 - math.exp(-duration / tau))


def test_step_settles_exponentially(tmp_path):
    path = parameters(tmp_path)
    value = held(tmp_path, path, [(0.2, 3)])[0]
    tau = 1 / (2 * math.pi * 0.1 * 1e8)
    target = 0.8 / (1 + 1 / (1e4 * 0.1))
    assert value == pytest.approx(exponential(target, tau, HOLD - 2e-9), abs=1e-6)


def test_step_slews_then_settles(tmp_path):
    path = parameters(tmp_path, slew=1e7)
    value = held(tmp_path, path, [(0.2, 3)])[0]
    # the remaining step exceeds slew * tau for the whole hold
    assert value == pytest.approx(1e7 * (HOLD - 2e-9), abs=1e-6)

    path = parameters(tmp_path, slew=4e7)
    value = held(tmp_path, path, [(0.2, 3)])[0]
    tau = 1 / (2 * math.pi * 0.1 * 1e8)
    target = 0.8 / (1 + 1 / (1e4 * 0.1))
    slewing = (target - 4e7 * tau) / 4e7
    assert value == pytest.approx(target - 4e7 * tau * math.exp(-(HOLD - 2e-9 - slewing) / tau), abs=1e-6)


def test_level_offset_coupling_ripple_and_memory(tmp_path):
    changes = {"gbw": 3e9, "coupling": 0.01, "offset": 0.002, "ripple": 0.001, "memory": 0.01}
    path = parameters(tmp_path, **changes)
    first, second = held(tmp_path, path, [(0.6, 5), (-0.6, 1)])
    scale = 1.01 * (1 + 1 / (1e4 * 0.1))
    # the conversion before the first is preset, so it leaves no memory
    assert first == pytest.approx((2.4 - 2 + 0.002) / scale + 0.001, abs=2e-6)
    assert second == pytest.approx((-2.4 + 2 + 0.002) / scale + 0.001 + 0.01 * first, abs=2e-6)


def test_sfdr_of_a_known_harmonic():
    index = np.arange(model.SFDR_POINTS)
    phase = 2 * np.pi * model.SFDR_CYCLES * index / model.SFDR_POINTS
    signal = np.sin(phase) + 1e-3 * np.sin(3 * phase + 0.3)
    assert model.sfdr_db(signal, model.SFDR_CYCLES) == pytest.approx(60.0, abs=0.01)


def test_sfdr_of_an_ideal_and_a_gain_error_model(tmp_path):
    ideal = parameters(tmp_path, a0=1e6, beta=0.125, gbw=3e9)
    assert model.model_sfdr(tmp_path, ideal, 1.0) > 110

    # a residue gain error gives a sawtooth error in the reconstructed input
    lossy = parameters(tmp_path, a0=1e3, beta=0.1, gbw=3e9)
    conversions = model.tone(1.0)
    gain = 1 / (1 + 1 / (1e3 * 0.1))
    residues = np.array([gain * (4 * vin - (code - 3)) for vin, code in conversions])
    expected = model.sfdr_db(model.reconstruct(residues, conversions, 1.0)[model.SFDR_LEAD:], model.SFDR_CYCLES)
    assert 50 < expected < 80
    assert model.model_sfdr(tmp_path, lossy, 1.0) == pytest.approx(expected, abs=0.2)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.read_parameters(tmp_path / "absent.txt")
    with pytest.raises(RuntimeError, match="cannot open"):
        model.run_model(tmp_path, tmp_path / "absent.txt", [(0.0, 3)], 1, 1.0, "case")


@pytest.mark.parametrize("line", ["imaging a0", "imaging a0 ten", "imaging gain 1e4", "either a0 1e4"])
def test_garbled_parameter_file_fails(tmp_path, line):
    path = parameters(tmp_path)
    text = path.read_text().replace("imaging a0 10000.0", line)
    path.write_text(text)
    with pytest.raises(model.ParameterError):
        model.read_parameters(path)
    with pytest.raises(RuntimeError):
        model.run_model(tmp_path, path, [(0.0, 3)], 1, 1.0, "case")


def test_missing_value_fails(tmp_path):
    path = parameters(tmp_path)
    path.write_text(path.read_text().replace("monitor delay 2e-09\n", ""))
    with pytest.raises(model.ParameterError, match="lacks delay"):
        model.read_parameters(path)
    with pytest.raises(RuntimeError):
        model.run_model(tmp_path, path, [(0.0, 3)], 1, 1.0, "case")


@pytest.mark.parametrize("name, value", [
    ("beta", 0.13), ("beta", -0.1), ("a0", 2e6), ("a0", 0.5), ("memory", 1.0),
    ("delay", 0.0), ("slew", 2e10), ("gbw", 5e10), ("coupling", -1.0), ("offset", 2.0),
])
def test_impossible_measured_value_fails(tmp_path, name, value):
    with pytest.raises(model.ParameterError, match=name):
        model.check("imaging", name, value)
    with pytest.raises(model.ParameterError):
        model.write_parameters(tmp_path / "out.txt", {"imaging": NOMINAL | {name: value}})
    path = parameters(tmp_path, **{name: value})
    with pytest.raises(model.ParameterError, match=name):
        model.read_parameters(path)
    with pytest.raises(RuntimeError, match="physical range"):
        model.run_model(tmp_path, path, [(0.0, 3)], 1, 1.0, "case")


def test_bounds_of_the_bench_and_the_model_agree():
    source = model.MODEL.read_text()
    assert "BETA_BOUND = 0.125" in source and model.BOUNDS["beta"][1] == 0.125
    assert "GAIN_BOUND = 1.0e6" in source and model.BOUNDS["a0"][1] == 1e6
    assert "SLEW_BOUND = 1.0e10" in source and model.BOUNDS["slew"][1] == 1e10
    assert "GBW_BOUND = 3.0e10" in source and model.BOUNDS["gbw"][1] == 3e10
    assert "DELAY_BOUND = 50.0e-9" in source and model.BOUNDS["delay"][1] == 50e-9
    assert "SWING_BOUND = 1.9" in source and model.BOUNDS["offset"][1] == 1.9


LINEAR = {"a0": 1e4, "beta": 0.1, "coupling": 0.001}


def synthetic_steps(rise_slope, fall_slope, delay=3e-9, memory=1e-3, zero=1e-3, ripple=2e-6, vdd=1.8):
    """Outputs, clock and phi2 of the steps schedule, each hold reaching a chosen residue."""
    from tenpull import schedule

    timeline = schedule.cycles(model.steps())
    period = schedule.period(1)
    time = np.arange(0, timeline[-1].end.value(period), 0.05e-9)
    residue = np.zeros_like(time)
    clock = np.zeros_like(time)
    phase = np.zeros_like(time)

    finals = {f"zero{index}": zero + index * ripple for index in range(4)}
    finals["low"] = -1.0
    finals["rise"] = 1.0 + memory * finals["low"]
    finals["rise_same"] = 1.0 + memory * finals["rise"]
    finals["fall"] = -1.0 + memory * finals["rise_same"]
    finals["fall_same"] = -1.0 + memory * finals["fall"]
    slopes = {"rise": rise_slope, "fall": fall_slope}

    for cycle in timeline:
        rise, fall, end = (moment.value(period) for moment in (cycle.rise, cycle.fall, cycle.end))
        clock[(time >= rise) & (time < fall)] = vdd
        phase[(time >= fall + delay) & (time < end - 1e-9)] = vdd
        if cycle.conversion is None:
            continue
        final = finals.get(cycle.conversion.label, 0.0)
        slope = slopes.get(cycle.conversion.label, 1e10)
        hold = (time >= fall + delay) & (time < end)
        ramp = np.sign(final) * slope * (time[hold] - fall - delay)
        residue[hold] = np.where(np.abs(ramp) < abs(final), ramp, final)
    data = {"time": time, "v(voutp)": 0.9 + residue / 2, "v(voutn)": 0.9 - residue / 2,
            "v(clk)": clock, "v(xdut.xcore.phi2)": phase}
    return timeline, data


@pytest.mark.parametrize("rise_slope, fall_slope", [(2e8, 3e8), (3e8, 2e8)])
def test_step_figures_of_known_waves(rise_slope, fall_slope):
    timeline, data = synthetic_steps(rise_slope, fall_slope)
    figures = model.step_figures(timeline, 1, data, 1.8, LINEAR)
    assert figures["slew"] == pytest.approx(2e8, rel=1e-3)
    assert figures["delay"] == pytest.approx(3e-9, abs=0.06e-9)
    assert figures["memory"] == pytest.approx(1e-3, rel=1e-6)
    assert figures["ripple"] == pytest.approx(2e-6, rel=1e-6)
    mean = 1e-3 + 1.5 * 2e-6
    scale = 1.001 * (1 + 1 / (1e4 * 0.1))
    assert figures["offset"] == pytest.approx((mean * (1 - 1e-3) - 2e-6) * scale, rel=1e-6)


def test_step_figures_follow_the_sign_of_memory():
    timeline, data = synthetic_steps(2e8, 2e8, memory=-1e-3)
    assert model.step_figures(timeline, 1, data, 1.8, LINEAR)["memory"] == pytest.approx(-1e-3, rel=1e-6)


def test_step_figures_need_phi2():
    timeline, data = synthetic_steps(2e8, 2e8)
    data["v(xdut.xcore.phi2)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="crossing"):
        model.step_figures(timeline, 1, data, 1.8, LINEAR)


def test_agreement_keeps_each_conversion(tmp_path):
    from tenpull import schedule

    path = parameters(tmp_path)
    conversions = [c for c in schedule.transfer() if c.label != "warmup"]
    model_held = model.run_model(tmp_path / "alone", path, [(c.vin, c.code) for c in schedule.transfer()], 1, 1.0, "transfer")
    residues = {c.label: value + 0.5e-3 for c, value in zip(schedule.transfer(), model_held) if c.label != "warmup"}
    residues["k6_full"] -= 1.5e-3
    assert model.agreement(tmp_path, path, residues, 1.0) == pytest.approx(1e-3, abs=1e-9)

    rows = model.read_agreement(tmp_path / "agreement.txt")
    assert [row["label"] for row in rows] == [c.label for c in conversions]
    for row, conversion in zip(rows, conversions):
        assert row["code"] == conversion.code
        assert row["ideal"] == pytest.approx(4 * conversion.vin - (conversion.code - 3), abs=1e-9)
        difference = row["model"] - row["transistors"]
        assert difference == pytest.approx(1e-3 if row["label"] == "k6_full" else -0.5e-3, abs=1e-9)


@pytest.mark.parametrize("line", ["k3_centre 0.0 3 0.0 0.001", "k3_centre 0.0 three 0.0 0.001 0.0", "k3_centre 0 3 nan 0 0"])
def test_garbled_agreement_file_fails(tmp_path, line):
    path = tmp_path / "agreement.txt"
    model.write_agreement(path, [("k0_low", -0.875, 0, -0.5, -0.5001, -0.5002)])
    assert model.read_agreement(path)[0]["transistors"] == pytest.approx(-0.5001)
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(model.ParameterError, match="line 3"):
        model.read_agreement(path)
    with pytest.raises(model.ParameterError, match="no such"):
        model.read_agreement(tmp_path / "absent.txt")
