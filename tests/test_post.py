import numpy as np
import pytest

from tenpull import post, schedule

ENVIRON = {"SIGNOFF_MODE": "1", "SIGNOFF_VDD": "1.8", "SIGNOFF_VREFP": "1.4", "SIGNOFF_VREFN": "0.4"}
PHI2_DELAY = 3e-9


def synthetic_run(bench, waves, folder="."):
    run = post.Run(bench, folder=folder, environ=ENVIRON)
    run.load = lambda names: {name: waves[name] for name in ("time",) + tuple(names)}
    return run


def settle_waves(run, taus):
    """Residue steps with a first-order approach of the given time constant per label."""
    time = np.arange(0.0, run.at(run.timeline[-1].end), 0.05e-9)
    residue = np.zeros_like(time)
    phase = np.zeros_like(time)
    for cycle in run.timeline[:-1]:
        start = run.at(cycle.fall) + PHI2_DELAY
        end = run.at(cycle.end)
        inside = (time >= start) & (time < end)
        phase[inside] = 1.8
        label = cycle.conversion.label
        target = schedule.ideal_residue(cycle.conversion.vin, cycle.conversion.code)
        tau = taus.get(label.split("_")[0], 2e-9)
        residue[inside] = target * (1 - np.exp(-(time[inside] - start) / tau))
    return {"time": time, "v(voutp)": 0.9 + residue / 2, "v(voutn)": 0.9 - residue / 2, "v(xdut.xcore.phi2)": phase}


@pytest.mark.parametrize("slow", ["rise", "fall"])
def test_settle_reports_the_slower_polarity(slow):
    run = post.Run("settle", environ=ENVIRON)
    taus = {"rise": 2e-9, "fall": 2e-9, slow: 4e-9}
    figures = post.settle(synthetic_run("settle", settle_waves(run, taus)))
    # first order into 1 mV of a 1 V step
    assert figures["settle_ns"] == pytest.approx(4 * np.log(1e3), rel=0.02)
    other = "fall" if slow == "rise" else "rise"
    assert figures[f"{other}_ns"] == pytest.approx(2 * np.log(1e3), rel=0.02)


def held_waves(run, values):
    """Next-stage plates holding the given residue for each measured cycle."""
    time = np.arange(0.0, run.at(run.timeline[-1].end), 1e-9)
    top_p = np.full_like(time, 0.9)
    top_n = np.full_like(time, 0.9)
    for cycle in run.timeline[:-1]:
        start = run.at(cycle.end)
        inside = (time >= start) & (time < start + run.period)
        held = values.get(cycle.conversion.label, 0.0)
        top_p[inside] = 0.9 + held / 2
        top_n[inside] = 0.9 - held / 2
    bottom = np.full_like(time, 0.6)
    return {"time": time, "v(xnext.tp)": top_p, "v(xnext.tn)": top_n, "v(xnext.bp)": bottom, "v(xnext.bn)": bottom}


@pytest.mark.parametrize("worst", ["k0_centre", "k6_full"])
def test_transfer_finds_the_worst_level_first_or_last(worst):
    run = post.Run("transfer", environ=ENVIRON)
    values = {
        c.conversion.label: schedule.ideal_residue(c.conversion.vin, c.conversion.code) + 0.001
        for c in run.measured()
    }
    values[worst] += 0.004
    figures = post.transfer(synthetic_run("transfer", held_waves(run, values)))
    assert figures["err_mv"] == pytest.approx(5.0, abs=0.01)


def test_transfer_error_keeps_its_sign_out():
    run = post.Run("transfer", environ=ENVIRON)
    values = {c.conversion.label: schedule.ideal_residue(c.conversion.vin, c.conversion.code) for c in run.measured()}
    values["k3_centre"] -= 0.007
    figures = post.transfer(synthetic_run("transfer", held_waves(run, values)))
    assert figures["err_mv"] == pytest.approx(7.0, abs=0.01)


def test_clgain_of_a_stage_with_half_the_gain():
    run = post.Run("clgain", environ=ENVIRON)
    values = {c.conversion.label: 2.0 * c.conversion.vin for c in run.measured()}
    waves = held_waves(run, values)
    waves["v(vdd)"] = np.full_like(waves["time"], 1.8)
    waves["i(vsupply)"] = np.full_like(waves["time"], -1e-3)
    figures = post.clgain(synthetic_run("clgain", waves))
    assert figures["gain_err_pct"] == pytest.approx(50.0, rel=1e-6)
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-6)


def test_garbled_raw_file_fails(tmp_path, monkeypatch):
    (tmp_path / "transfer.raw").write_text("Title: not a raw file\nNo. Variables: 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in ENVIRON.items():
        monkeypatch.setenv(name, value)
    assert post.main(["transfer"]) == 1


def test_missing_mode_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_MODE", raising=False)
    with pytest.raises(SystemExit):
        post.main(["transfer"])
