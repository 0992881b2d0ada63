import numpy as np
import pytest

from tenpull import post, schedule

ENVIRON = {"SIGNOFF_MODE": "1", "SIGNOFF_VDD": "1.8", "SIGNOFF_VREFP": "1.4", "SIGNOFF_VREFN": "0.4"}
PHI2_DELAY = 3e-9


def synthetic_run(bench, waves, folder=".", environ=ENVIRON):
    run = post.Run(bench, folder=folder, environ=environ)
    run.load = lambda names: {name: waves[name] for name in ("time",) + tuple(names)}
    return run


def settle_waves(run, taus, memory=None):
    """Residue steps with a first-order approach of the given time constant per label.

    Each final value carries the given share of the previous conversion's residue.
    """
    memory = memory or {}
    time = np.arange(0.0, run.at(run.timeline[-1].end), 0.05e-9)
    residue = np.zeros_like(time)
    phase = np.zeros_like(time)
    previous = 0.0
    for cycle in run.timeline[:-1]:
        start = run.at(cycle.fall) + PHI2_DELAY
        end = run.at(cycle.end)
        inside = (time >= start) & (time < end)
        phase[inside] = 1.8
        label = cycle.conversion.label
        target = schedule.ideal_residue(cycle.conversion.vin, cycle.conversion.code)
        polarity = label.split("_")[0]
        tau = taus.get(polarity, 2e-9)
        final = target + memory.get(polarity, 0.0) * previous
        residue[inside] = final * (1 - np.exp(-(time[inside] - start) / tau))
        previous = target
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
    assert figures["memory_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("memory", [{"rise": 2e-3, "fall": 0.5e-3}, {"rise": 0.5e-3, "fall": 2e-3}])
def test_settle_memory_of_the_worse_polarity(memory):
    run = post.Run("settle", environ=ENVIRON)
    figures = post.settle(synthetic_run("settle", settle_waves(run, {}, memory)))
    # a full-scale step after the opposite and after the same full scale
    assert figures["memory_mv"] == pytest.approx(2 * 1e3 * max(memory.values()), rel=0.01)


@pytest.mark.parametrize("mode, limit", [("1", 40), ("0", 160)])
def test_step_unsettled_in_its_hold_fails_its_limit(mode, limit):
    environ = ENVIRON | {"SIGNOFF_MODE": mode}
    run = post.Run("settle", environ=environ)
    slow = run.period / 8
    figures = post.settle(synthetic_run("settle", settle_waves(run, {"fall": slow}), environ=environ))
    assert figures["settle_ns"] > limit
    assert figures["rise_ns"] == pytest.approx(2 * np.log(1e3), rel=0.02)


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


def test_transfer_fits_offset_and_gain():
    run = post.Run("transfer", environ=ENVIRON)
    values = {
        c.conversion.label: 1.002 * schedule.ideal_residue(c.conversion.vin, c.conversion.code) - 0.003
        for c in run.measured()
    }
    values["k3_centre"] += 0.0005
    figures = post.transfer(synthetic_run("transfer", held_waves(run, values)))
    assert figures["offset_mv"] == pytest.approx(-3.0, abs=0.05)
    assert figures["gain_error_pct"] == pytest.approx(0.2, abs=0.01)
    assert 0.4 < figures["deviation_mv"] < 0.5


def test_transfer_of_swapped_outputs_fails():
    run = post.Run("transfer", environ=ENVIRON)
    values = {c.conversion.label: -schedule.ideal_residue(c.conversion.vin, c.conversion.code) for c in run.measured()}
    with pytest.raises(ValueError, match="swapped"):
        post.transfer(synthetic_run("transfer", held_waves(run, values)))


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


def startup_waves(run, shift, residue):
    """Every level shift following shift and the held residue following residue, one value a cycle."""
    time = np.arange(0.0, run.at(run.timeline[-1].end), 1e-9)
    cycles = [c for c in run.timeline if c.conversion is not None]
    gate = np.zeros_like(time)
    held = np.zeros_like(time)
    for index, cycle in enumerate(cycles):
        inside = (time >= run.at(cycle.rise)) & (time < run.at(cycle.end))
        gate[inside] = 0.5 + shift[index]
        following = (time >= run.at(cycle.end)) & (time < run.at(cycle.end) + run.period)
        held[following] = residue[index]
    waves = {"time": time}
    for gate_node, source_node in post.LEVEL_SHIFTS:
        waves[gate_node] = gate
        waves[source_node] = np.full_like(time, 0.5)
    waves["v(xnext.tp)"] = 0.9 + held / 2
    waves["v(xnext.tn)"] = 0.9 - held / 2
    waves["v(xnext.bp)"] = np.full_like(time, 0.6)
    waves["v(xnext.bn)"] = np.full_like(time, 0.6)
    return waves


STARTUP_IDEAL = 4 * 0.45 - 2


def startup_figures(shift, residue):
    run = post.Run("startup", environ=ENVIRON)
    return post.startup(synthetic_run("startup", startup_waves(run, shift, residue)))


def decaying(final, start, ratio, cycles=60):
    return final + (start - final) * ratio ** np.arange(cycles)


def test_startup_counts_cycles_of_a_known_decay():
    shift = decaying(-0.6, 0.0, 0.8)
    residue = decaying(STARTUP_IDEAL, 0.0, 0.7)
    figures = startup_figures(shift, residue)
    # 0.8**n below 5% from n = 14, 0.2 * 0.7**n below 1 mV from n = 15
    assert figures["ls_cycles"] == 15
    assert figures["res_cycles"] == 16


def test_startup_judges_the_residue_against_its_ideal_value():
    shift = np.full(60, -0.6)
    residue = np.full(60, STARTUP_IDEAL + 9.5e-3)
    residue[:20] = STARTUP_IDEAL + 10.4e-3
    assert startup_figures(shift, residue)["res_cycles"] == 21


@pytest.mark.parametrize("error", [20e-3, -20e-3])
def test_startup_fails_a_residue_settled_away_from_ideal(error):
    with pytest.raises(ValueError, match="ideal"):
        startup_figures(np.full(60, -0.6), np.full(60, STARTUP_IDEAL + error))


def test_startup_fails_a_level_shift_still_moving():
    shift = np.full(60, -0.6)
    shift[49:] = np.linspace(-0.6, -0.606, 11)
    with pytest.raises(ValueError, match="level shift"):
        startup_figures(shift, np.full(60, STARTUP_IDEAL))
    shift[49:] = np.linspace(-0.6, -0.602, 11)
    assert startup_figures(shift, np.full(60, STARTUP_IDEAL))["ls_cycles"] == 1


def test_startup_fails_a_residue_still_moving():
    residue = np.full(60, STARTUP_IDEAL)
    residue[49:] = STARTUP_IDEAL + np.linspace(0, 0.2e-3, 11)
    with pytest.raises(ValueError, match="held residue"):
        startup_figures(np.full(60, -0.6), residue)
    residue[49:] = STARTUP_IDEAL + np.linspace(0, 0.05e-3, 11)
    assert startup_figures(np.full(60, -0.6), residue)["res_cycles"] == 1


def modeswitch_waves(run, errors, ready, codes=None):
    """Held residue off its ideal by errors, ready and the code bits, one value a conversion,
    each presented from the rise after its hold until the next rise."""
    time = np.arange(0.0, run.at(run.timeline[-1].end), 1e-9)
    cycles = [c for c in run.timeline if c.conversion is not None]
    held = np.zeros_like(time)
    flag = np.zeros_like(time)
    bits = np.zeros((3, time.size))
    for index, cycle in enumerate(cycles):
        following = run.timeline[cycle.index + 1]
        inside = (time >= run.at(following.rise)) & (time < run.at(following.end))
        held[inside] = schedule.ideal_residue(cycle.conversion.vin, cycle.conversion.code) + errors[index]
        flag[inside] = 1.8 * ready[index]
        code = cycle.conversion.code if codes is None else codes[index]
        for bit in range(3):
            bits[bit, inside] = 1.8 * ((code >> bit) & 1)
    waves = {"time": time, "v(ready)": flag}
    for bit in range(3):
        waves[f"v(code{bit})"] = bits[bit]
    waves["v(xnext.tp)"] = 0.9 + held / 2
    waves["v(xnext.tn)"] = 0.9 - held / 2
    waves["v(xnext.bp)"] = np.full_like(time, 0.6)
    waves["v(xnext.bn)"] = np.full_like(time, 0.6)
    return waves


def modeswitch_case(settling=(0, 0), late=(0, 0)):
    """Errors of 5 mV for the first conversions after each change, and ready from a given
    conversion after each change; the warm-up ends settled and not ready."""
    run = post.Run("modeswitch", environ=ENVIRON)
    cycles = [c for c in run.timeline if c.conversion is not None]
    changes = [run.at(time) for time, _ in schedule.mode_changes(run.timeline)]
    errors = np.zeros(len(cycles))
    ready = np.zeros(len(cycles), dtype=int)
    for phase, (change, count, ready_from) in enumerate(zip(changes, settling, late)):
        inside = [index for index, c in enumerate(cycles) if run.at(c.rise) > change]
        if phase + 1 < len(changes):
            inside = [index for index in inside if run.at(cycles[index].rise) < changes[phase + 1]]
        errors[inside[:count]] = 5e-3
        ready[inside[ready_from - 1:]] = 1
        if phase + 1 < len(changes):
            ready[inside[-1]] = 0
    return run, errors, ready


def modeswitch_figures(run, errors, ready, codes=None, environ=ENVIRON):
    return post.modeswitch(synthetic_run("modeswitch", modeswitch_waves(run, errors, ready, codes), environ=environ))


@pytest.mark.parametrize("settling, worst", [((12, 20), 21), ((20, 12), 21)])
def test_modeswitch_counts_the_slower_change(settling, worst):
    run, errors, ready = modeswitch_case(settling, (44, 44))
    figures = modeswitch_figures(run, errors, ready)
    assert figures["cycles"] == worst
    assert figures["to_monitor_cycles"] == settling[0] + 1
    assert figures["to_imaging_cycles"] == settling[1] + 1
    assert figures["to_monitor_ready"] == 44
    assert figures["wrong"] == 0
    assert figures["ready_conversions"] == 4 + 5


def test_modeswitch_counts_wrong_residues_and_codes_behind_ready():
    run, errors, ready = modeswitch_case((3, 3), (40, 40))
    index = int(np.flatnonzero(ready)[0])
    errors[index] = -11e-3
    codes = [c.conversion.code for c in run.timeline if c.conversion is not None]
    codes[index + 2] = 6
    # a wrong conversion while ready is low is not counted
    errors[index - 1] = 50e-3
    figures = modeswitch_figures(run, errors, ready, codes)
    assert figures["wrong"] == 2


def test_modeswitch_fails_a_stage_never_ready():
    run, errors, ready = modeswitch_case((3, 3), (44, 49))
    with pytest.raises(ValueError, match="ready never rose"):
        modeswitch_figures(run, errors, ready)


@pytest.mark.parametrize("error", [12e-3, -12e-3])
def test_modeswitch_fails_a_residue_settled_away_from_ideal(error):
    run, errors, ready = modeswitch_case((3, 3), (44, 44))
    errors[-20:] += error
    with pytest.raises(ValueError, match="ideal"):
        modeswitch_figures(run, errors, ready)


def test_modeswitch_fails_a_residue_still_moving():
    run, errors, ready = modeswitch_case((3, 3), (44, 44))
    errors[-6:] = np.linspace(0, 0.3e-3, 6)
    with pytest.raises(ValueError, match="not final"):
        modeswitch_figures(run, errors, ready)


def test_modeswitch_refuses_a_run_in_the_other_mode():
    run, errors, ready = modeswitch_case((3, 3), (44, 44))
    with pytest.raises(ValueError, match="starts in mode 1"):
        modeswitch_figures(run, errors, ready, environ=ENVIRON | {"SIGNOFF_MODE": "0"})
