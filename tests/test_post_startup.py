import numpy as np
import pytest

from post import startup
from post.waves import MeasurementError, read_wrdata

PERIOD = 20e-9
STEP = 20e-12
RELEASE = 25e-9


def synthetic(cycles, diff_of_cycle, vdd=1.2, pd_falls=1):
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    phi2e = np.where((phase > 9.7e-9) & (phase < 18.6e-9) & (time > RELEASE), vdd, 0.0)
    pd = np.where(time < RELEASE, vdd, 0.0)
    if pd_falls == 2:
        pd = np.where((time < RELEASE) | ((time > 100e-9) & (time < 120e-9)), vdd, 0.0)
    cycle = np.ceil((time - RELEASE) / PERIOD)
    diff = diff_of_cycle(cycle)
    return {"time": time, "phi2e": phi2e, "vrefp_c": 0.6 + diff / 2, "vrefm_c": 0.6 - diff / 2,
            "pd": pd, "vdd": np.full_like(time, vdd)}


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


def test_two_pd_releases_fail():
    with pytest.raises(MeasurementError):
        startup.measure(synthetic(330, exponential(20.0), pd_falls=2))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "startup.dat", startup.COLUMNS)
