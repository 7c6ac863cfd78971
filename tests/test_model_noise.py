import numpy as np
import pytest

from model import noise
from model.spice import BlockError, read_wrdata


def test_flat_density_integrates_to_density_times_bandwidth():
    frequency = np.logspace(5, 8, 61)
    assert noise.integrate_density(frequency, np.full(61, 4e-16)) == pytest.approx(4e-16 * (1e8 - 1e5))


def test_one_over_f_density_integrates_to_a_logarithm():
    frequency = np.logspace(5, 8, 7)
    assert noise.integrate_density(frequency, 1e-10 / frequency) == pytest.approx(1e-10 * np.log(1e3))


def test_power_law_is_exact_between_points():
    frequency = np.array([1e6, 1e7])
    density = 1e-20 * frequency ** 2
    assert noise.integrate_density(frequency, density) == pytest.approx(1e-20 * (1e21 - 1e18) / 3)


def test_input_referred_divides_by_the_gain_at_the_first_point():
    frequency = np.logspace(np.log10(250e3), 8, 41)
    # gain 4 at the low end falling above 10 MHz; the output noise is flat at 40 nV/rtHz
    gain = 4 / np.sqrt(1 + (frequency / 1e7) ** 2)
    output = np.full(41, 40e-9)
    rms = noise.input_referred(frequency, output, output / gain)
    assert rms == pytest.approx(40e-9 * np.sqrt(1e8 - 250e3) / gain[0], rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    (np.array([1e6]), np.array([1e-16])),
    (np.array([1e6, 1e6]), np.array([1e-16, 1e-16])),
    (np.array([2e6, 1e6]), np.array([1e-16, 1e-16])),
    (np.array([1e6, 2e6]), np.array([1e-16, 0.0])),
])
def test_unusable_spectra_fail(frequency, density):
    with pytest.raises(BlockError):
        noise.integrate_density(frequency, density)


def window(decision):
    """A clock rising at 2 ns and a preamplifier clock that falls at the decision."""
    time = np.arange(0, 6e-9, 5e-12)
    clock = np.clip((time - 2e-9) / 0.1e-9, 0, 1) * 1.2
    pa = np.where((time > 2.05e-9) & (time < decision), 1.2, 0.0)
    dip = 1.2 - 0.2e9 * np.clip(time - 2e-9, 0, None)
    din = dip - 0.02
    ct = 0.1e9 * np.clip(time - 2e-9, 0, None)
    return time, clock, pa, dip, din, ct


@pytest.mark.parametrize("decision", [3.5e-9, 4.1e-9])
def test_window_runs_from_the_clock_to_the_fall_of_pa(decision):
    time, clock, pa, dip, din, ct = window(decision)
    length, drains, tail = noise.window_state(time, clock, pa, dip, din, ct, 1.2)
    start = 2.05e-9
    assert length == pytest.approx(decision - start, abs=10e-12)
    middle = start + length / 2
    assert drains == pytest.approx(1.2 - 0.2e9 * (middle - 2e-9) - 0.01, abs=1e-3)
    assert tail == pytest.approx(0.1e9 * (middle - 2e-9), abs=1e-3)


def test_window_without_a_decision_fails():
    time, clock, pa, dip, din, ct = window(10e-9)
    with pytest.raises(BlockError):
        noise.window_state(time, clock, pa, dip, din, ct, 1.2)


def test_window_without_a_clock_fails():
    time, clock, pa, dip, din, ct = window(3.5e-9)
    with pytest.raises(BlockError):
        noise.window_state(time, np.zeros_like(time), pa, dip, din, ct, 1.2)


def test_garbled_spectrum_files_fail(tmp_path):
    wrong = tmp_path / "wrong.dat"
    np.savetxt(wrong, np.ones((10, 3)))
    with pytest.raises(BlockError):
        read_wrdata(wrong, ["output", "input"])
    with pytest.raises(BlockError):
        read_wrdata(tmp_path / "missing.dat", ["output", "input"])
