import numpy as np
import pytest

from post import idle
from post.waves import MeasurementError, read_wrdata

PERIOD = 20e-9
STEP = 20e-12
RELEASE = 25e-9
PACKET = (13e-9, 16e-9)  # transfer pulse inside phi1 of each cycle


def synthetic(cycles, vcm, ups, vdd=1.2):
    """ups(k) tells whether cycle k fires an up packet; every other cycle fires a down packet."""
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    cycle = np.floor(time / PERIOD).astype(int)
    phi2e = np.where((phase > 9.7e-9) & (phase < 18.6e-9) & (time > RELEASE), vdd, 0.0)
    pulse = (phase > PACKET[0]) & (phase < PACKET[1]) & (time > RELEASE)
    fires_up = np.array([bool(ups(k)) for k in range(cycles)])[cycle]
    return {"time": time, "phi2e": phi2e, "vcm": vcm(time), "pd": np.where(time < RELEASE, vdd, 0.0),
            "vdd": np.full_like(time, vdd), "up": np.where(pulse & fires_up, vdd, 0.0),
            "down": np.where(pulse & ~fires_up, vdd, 0.0)}


def test_error_with_its_sign():
    high = idle.measure(synthetic(50, lambda t: np.full_like(t, 0.6125), lambda k: k % 3 == 0))
    low = idle.measure(synthetic(50, lambda t: np.full_like(t, 0.5930), lambda k: k % 3 == 0))
    assert high["vcm_error_mv"] == pytest.approx(12.5, abs=1e-6)
    assert low["vcm_error_mv"] == pytest.approx(-7.0, abs=1e-6)


def test_settling_phases_are_left_out():
    result = idle.measure(synthetic(50, lambda t: np.where(t < 8 * PERIOD, 0.3, 0.604), lambda k: False))
    assert result["vcm_error_mv"] == pytest.approx(4.0, abs=1e-6)


def test_packets_counted_each_way_in_the_window():
    # one up in every four cycles: 30 measured phases hold 7 or 8 of them
    result = idle.measure(synthetic(50, lambda t: np.full_like(t, 0.6), lambda k: k % 4 == 0))
    assert result["vcm_up_packets"] + result["vcm_down_packets"] == 30
    assert result["vcm_up_packets"] in (7.0, 8.0)
    swapped = idle.measure(synthetic(50, lambda t: np.full_like(t, 0.6), lambda k: k % 4 != 0))
    assert swapped["vcm_down_packets"] == result["vcm_up_packets"]


def test_saturated_loop_fires_one_way():
    result = idle.measure(synthetic(50, lambda t: 0.6 + 1e3 * t * 1e-3, lambda k: False))
    assert result["vcm_up_packets"] == 0
    assert result["vcm_down_packets"] == 30


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        idle.measure(synthetic(35, lambda t: np.full_like(t, 0.6), lambda k: k % 2 == 0))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "idle.dat", idle.COLUMNS)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "idle.dat"
    path.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, idle.COLUMNS)
