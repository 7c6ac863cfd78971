import numpy as np
import pytest

from post import dirty
from post.waves import MeasurementError, read_wrdata

PERIOD = 20e-9
STEP = 20e-12


def synthetic(cycles, vrefp, vrefm, vdd=1.2):
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    phi2e = np.where((phase > 9.7e-9) & (phase < 18.6e-9), vdd, 0.0)
    return {"time": time, "phi2e": phi2e, "vrefp_d": vrefp(time, phase), "vrefm_d": vrefm(time, phase),
            "vdd": np.full_like(time, vdd)}


def test_constant_offsets_with_their_signs():
    result = dirty.measure(synthetic(110, lambda t, p: np.full_like(t, 0.962), lambda t, p: np.full_like(t, 0.243)))
    assert result["p_mean_error_mv"] == pytest.approx(12.0, abs=1e-6)
    assert result["m_mean_error_mv"] == pytest.approx(-7.0, abs=1e-6)


def test_time_average_weights_by_duration():
    # 12 mV low for a quarter of each cycle, at the setpoint otherwise: -3 mV on average
    def sawtooth(t, phase):
        return np.where(phase < 5e-9, 0.95 - 0.012, 0.95)
    result = dirty.measure(synthetic(110, sawtooth, lambda t, p: np.full_like(t, 0.25)))
    assert result["p_mean_error_mv"] == pytest.approx(-3.0, abs=0.05)


def test_settling_cycles_are_left_out():
    result = dirty.measure(synthetic(110, lambda t, p: np.where(t < 5 * PERIOD, 0.5, 0.95),
                                     lambda t, p: np.full_like(t, 0.25)))
    assert result["p_mean_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_cycles_after_the_window_are_left_out():
    # the window ends at the 27th amplify phase (6 settling and 20 measured cycles after the first)
    result = dirty.measure(synthetic(40, lambda t, p: np.where(t > 28 * PERIOD, 0.5, 0.95),
                                     lambda t, p: np.full_like(t, 0.25)))
    assert result["p_mean_error_mv"] == pytest.approx(0.0, abs=1e-6)
    shifted = dirty.measure(synthetic(40, lambda t, p: np.where(t > 20 * PERIOD, 0.96, 0.95),
                                      lambda t, p: np.full_like(t, 0.25)))
    assert 0.0 < shifted["p_mean_error_mv"] < 10.0


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        dirty.measure(synthetic(26, lambda t, p: np.full_like(t, 0.95), lambda t, p: np.full_like(t, 0.25)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "dirty.dat", dirty.COLUMNS)
