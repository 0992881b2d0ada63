import re

import numpy as np
import pytest

from tenpull import schedule, stimulus


def evaluate(points, period, vdd):
    times = []
    values = []
    for time, value in points:
        times.append(time.value(period))
        values.append(float(eval(value.strip("{}"), {"vdd": vdd})))
    return np.array(times), np.array(values)


def level_at(points, t, period=100e-9, vdd=1.8):
    times, values = evaluate(points, period, vdd)
    return float(np.interp(t, times, values))


def test_ideal_residue_spans_one_volt():
    assert schedule.ideal_residue(-1.0, 0) == pytest.approx(-1.0)
    assert schedule.ideal_residue(1.0, 6) == pytest.approx(1.0)
    assert schedule.ideal_residue(0.125, 3) == pytest.approx(0.5)
    assert schedule.ideal_residue(0.125, 4) == pytest.approx(-0.5)


def test_code_thresholds():
    assert [schedule.code_for(v) for v in (-0.9, -0.5, -0.2, 0.0, 0.2, 0.5, 0.9)] == list(range(7))
    assert schedule.thermometer(0) == [0] * 6
    assert schedule.thermometer(4) == [1, 1, 1, 1, 0, 0]


def test_transfer_residues_stay_in_range_and_alternate():
    measured = [c for c in schedule.transfer() if c.label != "warmup"]
    assert len(measured) == 24
    residues = [schedule.ideal_residue(c.vin, c.code) for c in measured]
    assert max(abs(r) for r in residues) == pytest.approx(1.0)
    signs = [r >= 0 for r in residues]
    assert sum(a != b for a, b in zip(signs, signs[1:])) >= 10


@pytest.mark.parametrize("before, after", [((1.0, 6), (-1.0, 0)), ((-1.0, 0), (1.0, 6))])
def test_transfer_has_full_scale_after_the_opposite_full_scale(before, after):
    measured = [(c.vin, c.code) for c in schedule.transfer() if c.label != "warmup"]
    pairs = list(zip(measured, measured[1:]))
    assert (before, after) in pairs


def test_settle_steps_follow_both_signs():
    conversions = schedule.settle()

    def residue(index):
        return schedule.ideal_residue(conversions[index].vin, conversions[index].code)

    for name in ("rise", "fall"):
        for label, sign in ((name, -1), (f"{name}_same", 1)):
            for repeat in (label, f"{label}_final"):
                index = next(i for i, c in enumerate(conversions) if c.label == repeat)
                assert abs(residue(index)) == pytest.approx(1.0)
                assert residue(index - 1) == pytest.approx(sign * residue(index))


@pytest.mark.parametrize("label", ["rise", "rise_same", "fall", "fall_same"])
def test_settle_repeat_has_the_history_of_its_step(label):
    conversions = schedule.settle()
    index = {c.label: i for i, c in enumerate(conversions)}
    step = index[label]
    repeat = index[f"{label}_final"]

    assert conversions[step].hold is None
    assert conversions[repeat].hold == pytest.approx(2e-6)
    assert (conversions[repeat].vin, conversions[repeat].code) == (conversions[step].vin, conversions[step].code)
    before, repeat_before = conversions[step - 1], conversions[repeat - 1]
    assert (repeat_before.vin, repeat_before.code, repeat_before.hold) == (before.vin, before.code, before.hold)


def test_settle_stretches_only_the_repeats():
    stretched = [c.label for c in schedule.settle() if c.hold is not None]
    assert sorted(stretched) == sorted(["rise_final", "rise_same_final", "fall_final", "fall_same_final"])


def test_stretched_hold_moves_later_cycles():
    timeline = schedule.cycles(schedule.settle())
    cycle = schedule.labelled(timeline, "rise_same_final")
    period = 100e-9
    assert cycle.end.value(period) - cycle.fall.value(period) == pytest.approx(2e-6)
    following = timeline[cycle.index + 1]
    assert following.rise == cycle.end


def test_code_is_valid_only_in_its_window():
    timeline = schedule.cycles(schedule.transfer())
    waves = stimulus.code_waves(timeline)
    period = 100e-9
    for cycle, following in zip(timeline[30:40], timeline[31:41]):
        bits = schedule.thermometer(cycle.conversion.code)
        inside = cycle.fall.value(period) + 0.6e-9
        late = following.rise.value(period) + 0.3e-9
        for wave, bit in zip(waves, bits):
            assert level_at(wave.points, inside) == pytest.approx(1.8 * bit)
            assert level_at(wave.points, late) == pytest.approx(1.8 * (1 - bit))


def test_input_is_steady_through_each_sample_phase():
    timeline = schedule.cycles(schedule.transfer())
    plus, minus = stimulus.input_waves(timeline)
    period = 400e-9
    for cycle in timeline[29:52]:
        for t in (cycle.rise.value(period), cycle.fall.value(period) - 1e-12):
            difference = level_at(plus.points, t, period) - level_at(minus.points, t, period)
            assert difference == pytest.approx(cycle.conversion.vin)


def deck_seconds(time, period=100e-9, ramp=200e-9):
    if time == "0":
        return 0.0
    if time == "{ramp}":
        return ramp
    cycles, seconds = re.fullmatch(r"\{(\S+)\*per\+(\S+)\}", time).groups()
    return float(cycles) * period + float(seconds)


def test_deck_times_increase():
    for bench in schedule.SCHEDULES:
        text = stimulus.deck_text(bench)
        for source in re.findall(r"pwl\((.*?)\)", text, re.S):
            tokens = re.sub(r"^\+", " ", source, flags=re.M).split()
            times = [deck_seconds(time) for time in tokens[0::2]]
            assert all(b > a for a, b in zip(times, times[1:])), bench


def test_tight_tolerance_starts_six_cycles_before_the_warmup_ends():
    timeline = schedule.cycles(schedule.settle())
    start = schedule.tight_from(timeline)
    assert start.value(100e-9) == pytest.approx(24 * 100e-9)
    assert start.value(400e-9) == pytest.approx(24 * 400e-9)
    assert "\n.param ttight = {24*per+0}\n" in stimulus.deck_text("settle")


def test_tight_tolerance_covers_a_schedule_without_warmup():
    assert schedule.tight_from(schedule.cycles(schedule.startup())).value(100e-9) == 0


def test_tight_tolerance_refuses_a_warmup_after_the_first_conversion():
    conversions = [schedule.Conversion(0.0, 3, label="first")] + schedule.warmup()
    with pytest.raises(ValueError, match="do not lead"):
        schedule.tight_from(schedule.cycles(conversions))


def test_timed_holds_are_those_of_the_steps_with_a_stretched_repeat():
    timeline = schedule.cycles(schedule.settle())
    holds = schedule.timed_holds(timeline)
    falls = {cycle.fall: cycle.conversion.label for cycle in timeline if cycle.conversion is not None}
    assert [falls[start] for start, _ in holds] == ["rise", "rise_same", "fall", "fall_same"]
    assert [(end.cycles - start.cycles, end.seconds - start.seconds) for start, end in holds] == [(0.5, 0.0)] * 4
    assert holds[0][0] == schedule.Time(31.5)


def test_fine_points_lie_a_hundredth_of_a_period_apart_through_each_hold():
    holds = [(schedule.Time(31.5), schedule.Time(32.0)), (schedule.Time(39.5, 6e-6), schedule.Time(40.0, 6e-6))]
    points = stimulus.fine_points(holds)
    times = np.array([time.value(400e-9) for time, _ in points])
    assert times[0] == 0
    first = times[1:52]
    assert np.diff(first) == pytest.approx(np.full(50, 4e-9))
    assert first[0] == pytest.approx(31.5 * 400e-9) and first[-1] == pytest.approx(32 * 400e-9)
    assert times[52] == pytest.approx(39.5 * 400e-9 + 6e-6)
    assert len(points) == 1 + 2 * 51
    assert [value for _, value in points[1:5]] == ["0", "1", "0", "1"]


def test_fine_points_refuse_a_hold_stretched_by_seconds():
    with pytest.raises(ValueError, match="whole number of fine steps"):
        stimulus.fine_points([(schedule.Time(31.5), schedule.Time(31.5, 2e-6))])


def test_only_the_settle_deck_has_fine_points():
    assert [bench for bench in schedule.SCHEDULES if "vfine" in stimulus.deck_text(bench)] == ["settle"]


def test_fine_points_refuse_a_hold_of_a_fraction_of_a_step():
    with pytest.raises(ValueError, match="whole number of fine steps"):
        stimulus.fine_points([(schedule.Time(31.5), schedule.Time(31.5055))])


def test_modeswitch_clock_follows_the_mode():
    timeline = schedule.timeline("modeswitch")
    widths = [cycle.end.seconds - cycle.rise.seconds for cycle in timeline]
    assert widths[:29] == pytest.approx([100e-9] * 29)
    assert widths[30:77] == pytest.approx([400e-9] * 47)
    assert widths[78:] == pytest.approx([100e-9] * 49)
    # each change stretches or cuts the hold in which the pin moves
    assert widths[29] == pytest.approx(75e-9 + 200e-9)
    assert widths[77] == pytest.approx(300e-9 + 50e-9)
    assert all(cycle.rise.cycles == 0 for cycle in timeline)


def test_modeswitch_pin_moves_in_a_hold_phase():
    timeline = schedule.timeline("modeswitch")
    changes = schedule.mode_changes(timeline)
    assert [mode for _, mode in changes] == [0, 1]
    text = stimulus.deck_text("modeswitch")
    drive = re.search(r"^vmode mode_drive 0 pwl\((.*)\)$", text, re.M).group(1).split()
    times = [deck_seconds(time) for time in drive[0::2]]
    assert drive[1::2] == ["0", "{vdd}", "{vdd}", "0", "0", "{vdd}"]
    for (change, _), moved in zip(changes, times[2::2]):
        cycle = [c for c in timeline if c.rise.seconds < change.seconds < c.end.seconds][0]
        assert cycle.fall.seconds < moved < cycle.end.seconds
        assert moved == pytest.approx(change.seconds)


def test_fixed_mode_decks_hold_the_pin_at_the_run_mode():
    for bench in schedule.SCHEDULES:
        if bench != "modeswitch":
            assert "\nvmode mode_drive 0 pwl(0 0 {ramp} {mode*vdd})\n" in stimulus.deck_text(bench)


def test_held_time_lies_in_the_following_sample_phase():
    for bench in ("transfer", "modeswitch"):
        timeline = schedule.timeline(bench)
        for cycle in timeline[:-1]:
            following = timeline[cycle.index + 1]
            held = schedule.held_time(timeline, cycle.index)
            if bench == "transfer":
                assert held == schedule.Time(following.rise.cycles + 0.25, following.rise.seconds)
            else:
                assert held.seconds == pytest.approx((following.rise.seconds + following.fall.seconds) / 2)
