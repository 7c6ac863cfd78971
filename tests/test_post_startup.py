import numpy as np
import pytest

from post import startup
from post.waves import MeasurementError, read_wrdata

PERIOD = 20e-9
STEP = 20e-12
RELEASE = 25e-9


def alternating(k):
    """Each loop turns round every cycle: up on even cycles, down on odd ones."""
    return (k % 2 == 0), (k % 2 == 1)


def synthetic(cycles, diff_of_cycle, vdd=1.2, pd_falls=1, decisions=alternating):
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    phi2e = np.where((phase > 9.7e-9) & (phase < 18.6e-9) & (time > RELEASE), vdd, 0.0)
    pd = np.where(time < RELEASE, vdd, 0.0)
    if pd_falls == 2:
        pd = np.where((time < RELEASE) | ((time > 100e-9) & (time < 120e-9)), vdd, 0.0)
    cycle = np.ceil((time - RELEASE) / PERIOD)
    diff = diff_of_cycle(cycle)
    up, down = decisions(cycle)
    return {"time": time, "phi2e": phi2e, "vrefp_c": 0.6 + diff / 2, "vrefm_c": 0.6 - diff / 2,
            "pd": pd, "vdd": np.full_like(time, vdd),
            "upp": np.where(up, vdd, 0.0), "dnp": np.where(down, vdd, 0.0),
            "upm": np.where(up, vdd, 0.0), "dnm": np.where(down, vdd, 0.0)}


def exponential(tau_cycles):
    return lambda k: 0.7 - 0.7 * np.exp(-np.maximum(k, 0) / tau_cycles)


def test_known_exponential_settling():
    # 0.7 V * exp(-k/20) < 0.75 mV from k = 20 ln(933) = 136.8
    result = startup.measure(synthetic(330, exponential(20.0)))
    assert result["cycles"] == pytest.approx(137, abs=1)
    assert result["final_mv"] == pytest.approx(700.0, abs=0.01)


def test_slower_settling_gives_more_cycles():
    fast = startup.measure(synthetic(330, exponential(10.0)))["cycles"]
    slow = startup.measure(synthetic(330, exponential(20.0)))["cycles"]
    assert fast == pytest.approx(69, abs=1)
    assert slow > 1.9 * fast


def test_late_excursion_restarts_the_count():
    def with_glitch(k):
        return np.where(k == 250, 0.7 + 1e-3, 0.7)
    assert startup.measure(synthetic(330, with_glitch))["cycles"] == 251


def test_still_outside_at_the_end_fails():
    with pytest.raises(MeasurementError):
        startup.measure(synthetic(330, lambda k: 0.7 - 1e-4 * np.maximum(320 - k, 0) * (k > 300)))


def test_settle_waits_for_both_loops_to_fire():
    # in band from cycle 137, but the loops only turn round from cycle 200 on, so the first
    # 40-cycle window holding an up (200) and a down (201) starts at cycle 162
    def late(k):
        return (k >= 200) & (k % 2 == 0), (k >= 200) & (k % 2 == 1)
    result = startup.measure(synthetic(330, exponential(20.0), decisions=late))
    assert result["band_cycles"] == pytest.approx(137, abs=1)
    assert result["cycles"] == pytest.approx(162, abs=1)


def test_one_way_firing_never_settles():
    # a loop that only ever sends up packets is a ramp, not a settled loop
    def up_only(k):
        return np.ones_like(k, dtype=bool), np.zeros_like(k, dtype=bool)
    with pytest.raises(MeasurementError):
        startup.measure(synthetic(330, exponential(20.0), decisions=up_only))


def test_down_alone_in_one_window_and_up_alone_in_another_fail():
    # each window of 40 cycles must hold both decisions, not just the record as a whole:
    # ups end at cycle 149 and downs start at 200, 51 cycles apart
    def halves(k):
        return k < 150, k >= 200
    with pytest.raises(MeasurementError):
        startup.measure(synthetic(330, exponential(20.0), decisions=halves))


def test_first_firing_picks_the_first_full_window():
    up = np.array([0, 0, 1, 0, 0, 0, 0, 0], dtype=bool)
    down = np.array([0, 0, 0, 0, 1, 0, 0, 0], dtype=bool)
    assert startup.first_firing(0, [up, down], window=3) == 2
    assert startup.first_firing(0, [down, up], window=3) == 2
    assert startup.first_firing(3, [up, down], window=3) is None


def test_two_pd_releases_fail():
    with pytest.raises(MeasurementError):
        startup.measure(synthetic(330, exponential(20.0), pd_falls=2))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "startup.dat", startup.COLUMNS)
