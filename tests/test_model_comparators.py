import numpy as np
import pytest

from model import comparators
from model.comparators import COMPARATORS, FIRST_EDGE, PERIOD, STEPS
from model.spice import BlockError, read_wrdata

STEP = 50e-12


def servo(group, after_below, after_above, flip=()):
    """Levels and decisions of the bench servo around an ideal comparator with two trip points.

    Decisions in flip come out wrong, as a scattered decision would.
    """
    common, split = comparators.step_schedule(*STEPS[group])
    cycles = comparators.cycle_count()
    after = {False: 0.0, True: 0.0}
    held = False
    levels, decisions = [], []
    for cycle in range(cycles):
        level = after[held]
        above = level > (after_above if held else after_below)
        if cycle in flip:
            above = not above
        levels.append(level)
        decisions.append(above)
        if cycle < len(common):
            direction = -1.0 if above else 1.0
            for state in after:
                after[state] += direction * common[cycle]
            after[held] += direction * split[cycle]
        held = above
    return np.array(levels), np.array(decisions)


def waves_of(name, levels, decisions, supply=1.2):
    """Record of one comparator: clock, outputs switching 1 ns after each edge, servo level."""
    group, rail, level, outp, outn = COMPARATORS[name]
    time = np.arange(0, FIRST_EDGE + len(levels) * PERIOD, STEP)
    cycle = np.clip(np.floor((time - FIRST_EDGE + 10e-9) / PERIOD).astype(int), 0, len(levels) - 1)
    decided = np.clip(np.floor((time - FIRST_EDGE - 1e-9) / PERIOD).astype(int), -1, len(levels) - 1)
    above = np.where(decided >= 0, decisions[np.maximum(decided, 0)], False)
    phase = np.mod(time - FIRST_EDGE, PERIOD)
    clock = np.where((time >= FIRST_EDGE) & (phase < 9.9e-9), supply, 0.0)
    return {"time": time, "ckc": clock, outp: np.where(above, supply, 0.0),
            outn: np.where(above, 0.0, supply), f"o_{name}": levels[cycle]}


@pytest.mark.parametrize("name", ["cp", "dm"])
@pytest.mark.parametrize("after_below, after_above", [(-1.213e-3, -1.251e-3), (2.187e-3, 2.251e-3)])
def test_servo_record_gives_both_trip_points(name, after_below, after_above):
    group = COMPARATORS[name][0]
    smallest = STEPS[group][2]
    levels, decisions = servo(group, after_below, after_above)
    waves = waves_of(name, levels, decisions)
    below, above = comparators.analyse(waves, [name], 1.2, comparators.cycle_count())[name]
    assert below == pytest.approx(after_below, abs=smallest / 2)
    assert above == pytest.approx(after_above, abs=smallest / 2)
    offset, hysteresis = comparators.offset_and_hysteresis(below, above)
    assert hysteresis == pytest.approx(after_above - after_below, abs=smallest)


@pytest.mark.parametrize("group, trip", [("clean", 9.0e-3), ("clean", -9.0e-3), ("dirty", 14.0e-3),
                                         ("dirty", -14.0e-3)])
def test_coarse_steps_reach_the_largest_offsets(group, trip):
    levels, decisions = servo(group, trip, trip)
    below, above = comparators.trip_points(levels, decisions, STEPS[group][3] + 1, STEPS[group][2])
    assert below == pytest.approx(trip, abs=STEPS[group][2])


@pytest.mark.parametrize("flip", [6, 8, 10])
def test_one_wrong_coarse_decision_near_the_trip_point_is_undone(flip):
    levels, decisions = servo("clean", 0.513e-3, 0.513e-3)
    assert abs(levels[flip] - 0.513e-3) < 0.3e-3
    levels, decisions = servo("clean", 0.513e-3, 0.513e-3, flip={flip})
    below, above = comparators.trip_points(levels, decisions, STEPS["clean"][3] + 1, STEPS["clean"][2])
    assert below == pytest.approx(0.513e-3, abs=0.01e-3)
    assert above == pytest.approx(0.513e-3, abs=0.01e-3)


def test_offset_outside_the_servo_reach_fails():
    levels, decisions = servo("clean", 30e-3, 30e-3)
    with pytest.raises(BlockError):
        comparators.trip_points(levels, decisions, STEPS["clean"][3] + 1, STEPS["clean"][2])


def test_decisions_are_filed_under_the_one_before():
    levels = np.array([0, 5, 4, 5, 6, 5, 4, 5]) * 1e-5
    above = np.array([1, 0, 0, 1, 1, 0, 0, 1], dtype=bool)
    # after a below: 4 below, 5 above, 4 below, 5 above; after an above: 6 above, 5 below
    assert comparators.trip_points(levels, above, 2, 1e-5) == pytest.approx((4.5e-5, 5.5e-5))
    assert comparators.trip_points(-levels, ~above, 2, 1e-5) == pytest.approx((-5.5e-5, -4.5e-5))


def test_bracket_takes_the_middle_of_the_gap_or_of_an_overlap():
    assert comparators.bracket([1, 3, 2, 4], [False, True, False, True]) == pytest.approx(2.5)
    assert comparators.bracket([4, 2, 3, 1], [True, False, True, False]) == pytest.approx(2.5)
    assert comparators.bracket([1, 3, 2], [False, False, True]) == pytest.approx(2.5)


@pytest.mark.parametrize("above", [np.zeros(4, dtype=bool), np.ones(4, dtype=bool)])
def test_bracket_with_one_side_fails(above):
    with pytest.raises(BlockError):
        comparators.bracket(np.arange(4) * 1e-5, above)


def test_servo_that_does_not_settle_fails():
    levels = np.array([0, 1, 2, 3, 2, 1, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 8]) * 1e-5
    above = np.diff(levels, append=levels[-1] - 1e-5) < 0
    with pytest.raises(BlockError):
        comparators.trip_points(levels, above, 1, 1e-5, settle=6)
    assert comparators.trip_points(levels[:8], above[:8], 1, 1e-5, settle=6)


def test_record_without_one_of_the_two_states_fails():
    levels = np.array([0, 1, 2, 3, 4]) * 1e-5
    with pytest.raises(BlockError):
        comparators.trip_points(levels, np.zeros(5, dtype=bool), 1, 1e-5)


def test_steps_shrink_then_split():
    common, split = comparators.step_schedule(4e-3, 0.5, 0.1e-3, 8, 3)
    assert common[:4] == pytest.approx([4e-3, 2e-3, 1e-3, 0.5e-3])
    assert common[-4:] == pytest.approx([0.1e-3, 0, 0, 0])
    assert np.all(split[:8] == 0) and split[8:] == pytest.approx([0.1e-3] * 3)


def test_window_moves_an_integrator_by_its_step():
    steps = np.array([2e-3, 0.5e-3, 0.0])
    text = comparators.window_points(comparators.rate(steps), comparators.UPDATE_WINDOW)
    values = [float(word.rstrip("n")) for word in text.split()]
    times = np.array(values[0::2]) * np.array([1] + [1e-9] * (len(values) // 2 - 1))
    heights = np.array(values[1::2])
    assert np.all(np.diff(times) >= 0)
    fine = np.arange(0, FIRST_EDGE + 4 * PERIOD, 1e-12)
    # heights are in mV per ns, so 1e6 V/s each
    moved = np.cumsum(np.interp(fine, times, heights)) * 1e-12 * 1e6
    for index, total in enumerate(np.cumsum(steps)):
        before_next = FIRST_EDGE + (index + 1) * PERIOD - 1e-9
        assert moved[int(before_next / 1e-12)] == pytest.approx(total, rel=1e-3, abs=1e-9)
    assert np.interp(FIRST_EDGE + 1e-9, times, heights) == 0


def test_rising_edges_are_interpolated():
    time = np.arange(0, 60e-9, 1e-9)
    phase = np.mod(time - 2.5e-9, PERIOD)
    clock = np.where((time >= 2.5e-9) & (phase < 8e-9), 1.2, 0.0)
    edges = comparators.rising_edges(time, clock, 0.6)
    assert edges == pytest.approx([2.5e-9, 22.5e-9, 42.5e-9], abs=1e-12)


def test_undecided_reads_and_missing_edges_fail():
    levels, decisions = servo("clean", 0.3e-3, 0.3e-3)
    waves = waves_of("cp", levels, decisions)
    cycles = comparators.cycle_count()
    args = (waves["time"], waves["ckc"], waves["xcore.abovep"], waves["xcore.belowp"], waves["o_cp"], 1.2)
    read, above = comparators.read_cycles(*args, cycles)
    assert read == pytest.approx(levels) and list(above) == list(decisions)
    with pytest.raises(BlockError):
        comparators.read_cycles(*args, cycles + 1)
    stuck = list(args)
    stuck[3] = stuck[2]
    with pytest.raises(BlockError):
        comparators.read_cycles(*stuck, cycles)


def test_garbled_or_empty_waves_fail(tmp_path):
    names = comparators.wave_names(list(COMPARATORS))
    wrong = tmp_path / "wrong.dat"
    np.savetxt(wrong, np.ones((10, 2 * len(names) - 2)))
    with pytest.raises(BlockError):
        read_wrdata(wrong, names)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(BlockError):
        read_wrdata(empty, names)
    with pytest.raises(BlockError):
        read_wrdata(tmp_path / "missing.dat", names)


def test_deck_holds_every_servo_and_one_transient():
    text = comparators.deck(list(COMPARATORS))
    assert text.count("\ntran ") == 1
    for name in COMPARATORS:
        assert f"Bs_{name} s_{name} 0 V=" in text
    assert "(v(xcore.belowp)-v(xcore.abovep))" in text
