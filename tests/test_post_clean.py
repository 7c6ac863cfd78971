import numpy as np
import pytest

from post import clean
from post.waves import MeasurementError, crossings, nonoverlap, read_wrdata

PERIOD = 20e-9
STEP = 10e-12


def synthetic(cycles, rail_values, vdd=1.2, phi2e_fall=18.6e-9, current=-100e-6):
    """Phases of a 20 ns cycle and clean rails that step to a new value at each phi1 start."""
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    phi1 = np.where(phase < 9.4e-9, vdd, 0.0)
    phi2 = np.where((phase > 9.7e-9) & (phase < 19.7e-9), vdd, 0.0)
    phi2e = np.where((phase > 9.7e-9) & (phase < phi2e_fall), vdd, 0.0)
    cycle = np.floor(time / PERIOD).astype(int)
    diff = np.asarray(rail_values)[np.minimum(cycle, len(rail_values) - 1)]
    return {
        "time": time, "phi2e": phi2e, "vrefp_c": 0.95 + diff / 2, "vrefm_c": 0.25 - diff / 2,
        "phi1": phi1, "phi2": phi2, "ivdd": np.full_like(time, current), "vdd": np.full_like(time, vdd),
    }


def test_band_and_mean_of_known_record():
    values = np.full(270, 0.3e-3)
    values[75] = 0.9e-3   # inside the measured window
    values[80] = -0.1e-3
    values[45] = 5e-3     # settling cycle, must be ignored
    result = clean.measure(synthetic(270, values))
    assert result["band_mv"] == pytest.approx(1.0, abs=1e-6)
    assert result["mean_error_mv"] == pytest.approx(0.3 + (0.6 - 0.4) / 200, abs=1e-6)


def test_power_and_nonoverlap():
    result = clean.measure(synthetic(270, np.zeros(270), current=-100e-6))
    assert result["power_uw"] == pytest.approx(120.0, rel=1e-3)
    assert result["nonoverlap_ps"] == pytest.approx(300.0, abs=15)


def test_samples_taken_on_falling_edge_not_rising():
    # a value present only in the first half of phi2 would show if rising edges were used
    waves = synthetic(270, np.zeros(270))
    phase = np.mod(waves["time"], PERIOD)
    early = (phase > 9.7e-9) & (phase < 12e-9)
    waves["vrefp_c"] = waves["vrefp_c"] + np.where(early, 2e-3, 0.0)
    assert clean.measure(waves)["band_mv"] == pytest.approx(0.0, abs=1e-9)


def test_sign_of_mean_error():
    low = clean.measure(synthetic(270, np.full(270, -2e-3)))
    high = clean.measure(synthetic(270, np.full(270, 2e-3)))
    assert low["mean_error_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert high["mean_error_mv"] == pytest.approx(2.0, abs=1e-6)


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        clean.measure(synthetic(100, np.zeros(100)))


def test_nonoverlap_picks_the_shorter_gap_in_either_order():
    time = np.arange(0, 4 * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    for gap12, gap21 in ((200e-12, 400e-12), (400e-12, 200e-12)):
        phi1 = np.where((phase >= gap21) & (phase < 9.4e-9), 1.2, 0.0)
        phi2 = np.where((phase >= 9.4e-9 + gap12) & (phase < PERIOD), 1.2, 0.0)
        assert nonoverlap(time, phi1, phi2, 0.6) == pytest.approx(200e-12, abs=2 * STEP)


def test_crossing_edges_are_not_swapped():
    time = np.linspace(0, 10, 1001)
    wave = np.where((time > 2) & (time < 6), 1.0, 0.0)
    assert crossings(time, wave, 0.5, "rise") == pytest.approx([2.0], abs=0.02)
    assert crossings(time, wave, 0.5, "fall") == pytest.approx([6.0], abs=0.02)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "clean.dat", clean.COLUMNS)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "clean.dat"
    path.write_text("0 1 0 1\nnot a number\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, clean.COLUMNS)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "clean.dat"
    path.write_text("0 1 0 1\n1 1 1 1\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, clean.COLUMNS)
