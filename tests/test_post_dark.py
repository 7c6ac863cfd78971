import numpy as np
import pytest

from post import dark
from post.waves import MeasurementError, read_wrdata

PERIOD = 20e-9
STEP = 20e-12
RELEASE = 25e-9


def synthetic(cycles, vrefp, vrefm, vdd=1.2, pd_falls=1):
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    phi2e = np.where((phase > 9.7e-9) & (phase < 18.6e-9) & (time > RELEASE), vdd, 0.0)
    pd = np.where(time < RELEASE, vdd, 0.0)
    if pd_falls == 2:
        pd = np.where((time < RELEASE) | ((time > 100e-9) & (time < 120e-9)), vdd, 0.0)
    return {"time": time, "phi2e": phi2e, "vrefp_c": vrefp(time), "vrefm_c": vrefm(time),
            "pd": pd, "vdd": np.full_like(time, vdd)}


def test_offsets_with_their_signs():
    result = dark.measure(synthetic(100, lambda t: np.full_like(t, 0.957), lambda t: np.full_like(t, 0.246)))
    assert result["p_error_mv"] == pytest.approx(7.0, abs=1e-6)
    assert result["m_error_mv"] == pytest.approx(-4.0, abs=1e-6)


def test_only_the_last_twenty_amplify_phases_count():
    # 30 mV high until 1.5 us, at the setpoint over the last 25 cycles of 100
    high_early = lambda t: np.where(t < 1.5e-6, 0.98, 0.95)
    result = dark.measure(synthetic(100, high_early, lambda t: np.full_like(t, 0.25)))
    assert result["p_error_mv"] == pytest.approx(0.0, abs=1e-6)
    # the 20th phase from the end falls at 1.6186 us: 10 mV high from 1.61 us counts in all 20,
    # from 1.63 us in 19 of them
    late = lambda t: np.where(t > 1.61e-6, 0.96, 0.95)
    result = dark.measure(synthetic(100, late, lambda t: np.full_like(t, 0.25)))
    assert result["p_error_mv"] == pytest.approx(10.0, abs=1e-6)
    later = lambda t: np.where(t > 1.63e-6, 0.96, 0.95)
    result = dark.measure(synthetic(100, later, lambda t: np.full_like(t, 0.25)))
    assert result["p_error_mv"] == pytest.approx(9.5, abs=1e-6)


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        dark.measure(synthetic(30, lambda t: np.full_like(t, 0.95), lambda t: np.full_like(t, 0.25)))


def test_two_pd_releases_fail():
    with pytest.raises(MeasurementError):
        dark.measure(synthetic(100, lambda t: np.full_like(t, 0.95), lambda t: np.full_like(t, 0.25), pd_falls=2))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "dark.dat", dark.COLUMNS)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "dark.dat"
    path.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, dark.COLUMNS)
