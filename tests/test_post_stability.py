import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from post import stability
from post.waves import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(3, 10, 141)


def two_poles(gain, first, second, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    """Unity-gain frequency and phase margin of two_poles, solved on a fine grid."""
    fine = np.logspace(3, 10, 200001)
    level = np.abs(two_poles(gain, first, second, fine))
    unity = fine[np.argmin(np.abs(level - 1))]
    return unity, 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))


def injections(loop, source_impedance, load_impedance):
    """Tv and Ti of a loop broken between a source impedance Zo and a load impedance Zi.

    The forward gain A drives Zo into Zi, so the true loop gain is A Zi / (Zi + Zo)."""
    forward = loop * (source_impedance + load_impedance) / load_impedance
    tv = forward + source_impedance / load_impedance
    ti = (1 + forward) * load_impedance / source_impedance
    return tv, ti


def write_injections(path, tv, ti, frequency=FREQUENCY):
    table = np.column_stack([frequency, tv.real, tv.imag, frequency, ti.real, ti.imag])
    np.savetxt(path, table)


def write_plates(path, name, vdd=1.2):
    gates = {"vcm": (vdd, vdd), "dirty": (0.0, vdd), "clean": (vdd, 0.0)}[name]
    plates = (0.6, 0.6) if name == "vcm" else (0.95, 0.25)
    values = [vdd, *plates, 0.6, 0.95, 0.25, *gates]
    np.savetxt(path, np.array([[v for value in values for v in (0.0, value)]]))


def write_run(folder, gains):
    """A run folder whose plate states have the given differential two-pole loops."""
    for name, (gain, first, second) in gains.items():
        write_plates(folder / f"stability_{name}_op.dat", name)
        for loop in stability.LOOPS:
            tv, ti = injections(two_poles(gain, first, second), 2e3, 5e3 / (1 + 1j * FREQUENCY / 1e8))
            write_injections(folder / f"stability_{name}_{loop}.dat", tv, ti)


def test_double_injection_recovers_the_loop():
    loop = two_poles(300, 1e5, 2e8)
    source = 3e3 * (1 + 1j * FREQUENCY / 5e8)
    load = 1e4 / (1 + 1j * FREQUENCY / 3e7)
    tv, ti = injections(loop, source, load)
    assert np.allclose(stability.loop_gain(tv, ti), loop, rtol=1e-9)
    # the voltage injection alone reads high wherever Zo is not small against Zi
    assert abs(tv[-1] / loop[-1]) > 1.5


def test_margin_of_a_two_pole_loop():
    unity, margin = exact_margin(1000, 1e5, 2e8)
    dc_gain, found, found_unity = stability.margins(FREQUENCY, two_poles(1000, 1e5, 2e8))
    assert dc_gain == pytest.approx(60.0, abs=0.01)
    assert found == pytest.approx(margin, abs=0.2)
    assert found_unity == pytest.approx(unity, rel=0.01)
    # a second pole a factor 2 lower takes about 13 degrees
    _, lower, _ = stability.margins(FREQUENCY, two_poles(1000, 1e5, 1e8))
    assert found - lower > 10


def test_lowest_of_two_crossings():
    # a resonance at 1 GHz lifts the loop through 0 dB a second time, with less phase left
    resonance = 1 / (1 + 1j * FREQUENCY / 30e9 + (1j * FREQUENCY / 1e9) ** 2)
    gain = two_poles(1000, 1e5, 1e10) * resonance
    level = 20 * np.log10(np.abs(gain))
    falls = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    assert falls.size == 2
    _, margin, unity = stability.margins(FREQUENCY, gain)
    _, first, first_unity = stability.margins(FREQUENCY[:falls[1]], gain[:falls[1]])
    assert first > 80
    assert margin < first - 60
    assert unity > 1e9 > first_unity


def test_no_crossing_fails():
    with pytest.raises(MeasurementError):
        stability.margins(FREQUENCY, two_poles(0.5, 1e5, 2e8))


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError):
        stability.margins(FREQUENCY, -two_poles(1000, 1e5, 2e8))


def test_lowest_plate_state_in_either_order(tmp_path):
    gains = {"vcm": (1000, 1e5, 3e8), "dirty": (1000, 1e5, 1e8), "clean": (1000, 1e5, 2e8)}
    write_run(tmp_path, gains)
    figures = stability.measure(tmp_path)
    assert figures["ota_pm_deg"] == figures["ota_pm_dirty_deg"]
    assert figures["ota_pm_vcm_deg"] > figures["ota_pm_clean_deg"] > figures["ota_pm_dirty_deg"]
    assert figures["ota_pm_deg"] == pytest.approx(exact_margin(1000, 1e5, 1e8)[1], abs=0.3)
    gains = {"vcm": (1000, 1e5, 1e8), "dirty": (1000, 1e5, 3e8), "clean": (1000, 1e5, 2e8)}
    write_run(tmp_path, gains)
    figures = stability.measure(tmp_path)
    assert figures["cmfb_pm_deg"] == figures["cmfb_pm_vcm_deg"]
    assert figures["cmfb_pm_deg"] < figures["cmfb_pm_clean_deg"]


def test_plates_off_their_rails_fail(tmp_path):
    gains = {name: (1000, 1e5, 2e8) for name in stability.PLATES}
    write_run(tmp_path, gains)
    write_plates(tmp_path / "stability_clean_op.dat", "dirty")
    with pytest.raises(MeasurementError, match="crossover"):
        stability.measure(tmp_path)
    write_plates(tmp_path / "stability_clean_op.dat", "vcm")
    with pytest.raises(MeasurementError, match="off their rails"):
        stability.measure(tmp_path)


def test_missing_and_garbled_files_fail(tmp_path):
    gains = {name: (1000, 1e5, 2e8) for name in stability.PLATES}
    write_run(tmp_path, gains)
    (tmp_path / "stability_dirty_cmfb.dat").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        stability.measure(tmp_path)
    (tmp_path / "stability_dirty_cmfb.dat").write_text("1e3 0.5 0.1\n2e3 garbled\n")
    with pytest.raises(MeasurementError):
        stability.measure(tmp_path)
    tv, ti = injections(two_poles(1000, 1e5, 2e8), 2e3, 5e3)
    write_injections(tmp_path / "stability_dirty_cmfb.dat", tv, ti, FREQUENCY[::-1])
    with pytest.raises(MeasurementError, match="rising"):
        stability.measure(tmp_path)


def test_series_break_of_a_known_loop(tmp_path):
    """ngspice on tests/cases/loop_series.sp: the series break reads the loop that holds the
    resistor, and the break across the resistor reads the loop without it."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    subprocess.run(["ngspice", "-b", str(ROOT / "tests/cases/loop_series.sp")], cwd=tmp_path,
                   check=True, capture_output=True, timeout=120)
    s = 2j * np.pi * FREQUENCY
    output = 1 / (1 / 1e6 + s * 2e-12)
    load = 1 / (1 / 10e6 + s * 1e-12)
    with_resistor = 2e-3 / (1 / output + 1 / (2e3 + load)) * load / (2e3 + load)
    without_resistor = 2e-3 / (1 / output + 1 / load)

    frequency, tv, ti = stability.read_injections(tmp_path / "loop_break1.dat")
    measured = stability.loop_gain(tv, ti)
    assert np.allclose(frequency, FREQUENCY, rtol=1e-6)
    assert np.allclose(measured, with_resistor, rtol=1e-4)
    _, margin, unity = stability.margins(frequency, measured)
    _, expected, expected_unity = stability.margins(FREQUENCY, with_resistor)
    assert margin == pytest.approx(expected, abs=0.05)
    assert unity == pytest.approx(expected_unity, rel=1e-3)

    frequency, tv, ti = stability.read_injections(tmp_path / "loop_break2.dat")
    shorted = stability.loop_gain(tv, ti)
    assert np.allclose(shorted, without_resistor, rtol=1e-4)
    _, shorted_margin, _ = stability.margins(frequency, shorted)
    assert shorted_margin - margin > 20
