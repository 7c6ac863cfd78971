import re

import numpy as np
import pytest

from model import draw
from model.spice import BlockError

FEMTO = 1e-15
DT = 0.01e-9
LEVELS = [0.5, -0.1, -0.6, 0.3, 0.0, 0.65, -0.3, 0.2, -0.45]
SLOPES = {"g_p": {1: -0.5e-12, 0: 0.0, -1: -0.1e-12}, "g_m": {1: -0.2e-12, 0: 0.0, -1: -0.5e-12},
          "h_p": {1: 0.3e-12, 0: 0.0, -1: 0.4e-12}, "h_m": {1: 0.45e-12, 0: 0.0, -1: 0.2e-12}}
SLOPE_OF = {"q_clean_p": "g_p", "q_clean_m": "g_m", "q_dirty_p": "h_p", "q_dirty_m": "h_m"}
# per code: constant, linear and square terms of each charge
TRUTH = {
    "q_dirty_p": {1: (150e-15, -100e-15, 20e-15), 0: (5e-15, 2e-15, 0.0),
                  -1: (60e-15, 40e-15, -10e-15)},
    "q_dirty_m": {1: (-80e-15, 30e-15, 0.0), 0: (-3e-15, 1e-15, 0.0),
                  -1: (-140e-15, -90e-15, 5e-15)},
    "q_clean_p": {1: (2e-15, 1e-15, 0.0), 0: (0.1e-15, 0.0, 0.0), -1: (1e-15, 0.5e-15, 0.0)},
    "q_clean_m": {1: (-1e-15, 0.2e-15, 0.0), 0: (0.0, 0.0, 0.0), -1: (-2e-15, -1e-15, 0.0)},
    "q_vcm": {1: (0.3e-15, 0.0, 0.0), 0: (40e-15, 0.0, 50e-15), -1: (0.2e-15, 0.0, 0.0)},
}
# where each rail's charge flows within a cycle, from the cycle's start in ns
PULSES = {"q_dirty_p": (11.3, 14.0), "q_dirty_m": (11.3, 13.0), "q_clean_p": (16.0, 19.0),
          "q_clean_m": (16.5, 18.5), "q_vcm": (11.5, 18.0)}


def truth(name, code, vin):
    constant, linear, square = TRUTH[name][code]
    return constant + linear * vin + square * vin ** 2


def add_pulse(time, current, start, end, charge):
    """Raised-cosine pulse holding exactly `charge` between start and end."""
    inside = (time >= start) & (time <= end)
    width = end - start
    current[inside] += charge / width * (1 - np.cos(2 * np.pi * (time[inside] - start) / width))


def synthetic(levels, extra=(), carried=0.0, offsets=None):
    """Waveforms of the whole schedule: phases, and every meter drawing its known charge a cycle,
    plus its slope times the dirty offset, VREFM_C `carried` more for each unit of the previous
    cycle's code."""
    simulated = draw.schedule(levels)
    first = draw.first_measured()
    offsets = [0] * len(levels) if offsets is None else offsets
    stop = draw.CLOCK_EDGE + draw.WINDOW_START + len(simulated) * draw.PERIOD + 1e-9
    time = np.arange(0, stop, DT)
    phase = np.mod(time - draw.CLOCK_EDGE, draw.PERIOD)
    waves = {"time": time,
             "phi2": np.where((phase > 10e-9) & (phase < 19.8e-9), 1.2, 0.0),
             "xo": np.where((phase > 14e-9) & (phase < 19.9e-9), 1.2, 0.0),
             draw.BIAS: 0.4 - 0.002 * time / stop}
    currents = {name: np.zeros_like(time) for name in draw.CHARGES}
    for cycle, vin in enumerate(simulated):
        code = draw.gen_codes.stage_code(vin)
        base = cycle * draw.PERIOD
        for name, (start, end) in PULSES.items():
            charge = truth(name, code, vin)
            if cycle >= first and name in SLOPE_OF:
                charge += SLOPES[SLOPE_OF[name]][code] * draw.STEP * offsets[cycle - first]
            if name == "q_clean_m" and cycle:
                charge += carried * draw.gen_codes.stage_code(simulated[cycle - 1])
            add_pulse(time, currents[name], base + start * 1e-9, base + end * 1e-9, charge)
    for name, cycle, start_ns, charge in extra:
        base = cycle * draw.PERIOD + start_ns * 1e-9
        add_pulse(time, currents[name], base, base + 0.5e-9, charge)
    for name, meter in draw.METERS.items():
        waves[f"i({meter})"] = currents[name]
    return waves


def write_wrdata(path, waves, names):
    columns = []
    for name in names:
        columns += [waves["time"], waves[name]]
    np.savetxt(path, np.column_stack(columns))


def fake_env(tmp_path):
    return {"dir": tmp_path, "vdd": 1.2, "vdda": 1.2, "corner": "tt", "temp": 27.0, "seed": "",
            "header": "", "netlist": ""}


def test_charges_of_each_cycle_and_rest_of_the_cycle():
    first = draw.first_measured()
    # 2 fC in phi1 of the second measured cycle, 3 fC just after XO of the fourth
    extra = [("q_dirty_p", first + 1, 7.0, 2 * FEMTO), ("q_dirty_m", first + 3, 15.2, -3 * FEMTO)]
    found = draw.pass_charges(synthetic(LEVELS, extra), first, len(LEVELS), 1.2)
    for index, vin in enumerate(LEVELS):
        code = draw.gen_codes.stage_code(vin)
        for name in draw.CHARGES:
            expected = truth(name, code, vin)
            planted = {("q_dirty_p", 1): 2 * FEMTO, ("q_dirty_m", 3): -3 * FEMTO}
            expected += planted.get((name, index), 0)
            assert found[name][index] == pytest.approx(expected, abs=1e-4 * FEMTO)
    rest_p = np.zeros(len(LEVELS))
    rest_p[1] = 2 * FEMTO
    assert found["q_dirty_p_rest"] == pytest.approx(rest_p, abs=1e-4 * FEMTO)
    # the charge right after XO belongs to the dirty switches' own window
    assert found["q_dirty_m_rest"] == pytest.approx(np.zeros(len(LEVELS)), abs=1e-4 * FEMTO)
    assert found["xo_delay"] == pytest.approx(np.full(len(LEVELS), 4e-9), abs=2 * DT)


def test_parameters_recover_fits_and_slopes():
    result = draw.parameters(synthetic(draw.LEVELS, offsets=draw.OFFSETS), draw.LEVELS,
                             draw.OFFSETS, 1.2)
    for name in draw.CHARGES:
        for code in draw.CODES:
            for vin in result["vin_range"][str(code)]:
                assert draw.evaluate(result, name, code, vin) == pytest.approx(
                    truth(name, code, vin), abs=1e-3 * FEMTO)
            assert result["fit_rms"][name][str(code)] < 1e-3 * FEMTO
    for name, table in SLOPES.items():
        for code, slope in table.items():
            assert result[name][str(code)] == pytest.approx([slope], abs=1e-3 * FEMTO / draw.STEP)
    # the model's loops read exactly these keys
    for name in draw.CHARGES + ("g_p", "g_m", "h_p", "h_m"):
        assert set(result[name]) == {"1", "0", "-1"}


def test_memory_of_the_previous_code():
    result = draw.parameters(synthetic(draw.LEVELS, carried=0.5 * FEMTO, offsets=draw.OFFSETS),
                             draw.LEVELS, draw.OFFSETS, 1.2)
    # a fit with a slope and a drift term takes up part of it, more so on D = 0's six cycles
    for code in draw.CODES:
        assert result["memory"]["q_clean_m"][str(code)] > 0.08 * FEMTO
    for code in draw.CODES:
        assert result["memory"]["q_clean_p"][str(code)] < 1e-3 * FEMTO


def test_grid_covers_every_code_end_to_end_with_both_offsets():
    codes = [draw.gen_codes.stage_code(level) for level in draw.LEVELS]
    for code, low, high in ((1, 0.2, 0.69), (0, -0.15, 0.15), (-1, -0.69, -0.2)):
        mine = [level for level, c in zip(draw.LEVELS, codes) if c == code]
        assert min(mine) == pytest.approx(low) and max(mine) == pytest.approx(high)
        offsets = [o for o, c in zip(draw.OFFSETS, codes) if c == code]
        assert 0 < sum(offsets) < len(offsets)


def test_schedule_ends_the_warm_up_on_the_last_level():
    levels = [0.1, 0.4, -0.5, 0.6]
    simulated = draw.schedule(levels, warmup=6)
    first = draw.first_measured(warmup=6)
    assert simulated[0] == 0.0 and len(simulated) == first + 4
    assert simulated[first:] == levels
    assert simulated[first - 1] == levels[-1]


def test_dirty_steps_fall_in_phi1_of_their_cycle():
    offsets = [0, 1, 1, 0]
    line = draw.dirty_steps(offsets, 0.95, warmup=6)
    pairs = re.findall(r"([0-9.]+)n ([0-9.]+)", line)
    times = [float(t) * 1e-9 for t, _ in pairs]
    values = [float(v) for _, v in pairs]
    first = draw.first_measured(warmup=6)
    rise = draw.CLOCK_EDGE + draw.WINDOW_START + (first + 1) * draw.PERIOD + 1e-9
    fall = draw.CLOCK_EDGE + draw.WINDOW_START + (first + 3) * draw.PERIOD + 1e-9
    assert times[1:] == pytest.approx([rise, rise + 1e-9, fall, fall + 1e-9])
    assert values == pytest.approx([0.95, 0.95, 0.96, 0.96, 0.95])
    # each step ends before phi2 of its cycle (10 ns after CLK rises)
    assert rise + 1e-9 < draw.CLOCK_EDGE + (first + 1) * draw.PERIOD + 10e-9


def test_fit_recovers_a_known_quadratic_a_slope_and_drops_degree():
    vin = np.array([0.2, 0.3, 0.5, 0.7, 0.4, 0.6])
    offset = np.array([0, 0.01, 0, 0.01, 0.01, 0])
    charge = 3e-15 * vin ** 2 - 1e-15 * vin + 4e-15 - 0.4e-12 * offset
    coefficients, slope, rms, _ = draw.fit(vin, charge, offset)
    assert coefficients == pytest.approx([3e-15, -1e-15, 4e-15], abs=1e-21)
    assert slope == pytest.approx(-0.4e-12, rel=1e-6)
    assert rms < 1e-21
    coefficients, slope, _, _ = draw.fit(np.array([0.2, 0.2, 0.4]), np.array([1.0, 1.0, 2.0]))
    assert coefficients == pytest.approx([5.0, 0.0], abs=1e-9) and slope == 0.0
    with pytest.raises(BlockError):
        draw.fit(np.array([0.2]), np.array([1.0]))


def test_memory_in_both_orders():
    residual = np.array([1.0, -1.0, 1.0, -1.0, 0.5])
    previous = np.array([1, -1, 1, -1, 0])
    assert draw.memory(residual, previous) == pytest.approx(2.0)
    assert draw.memory(-residual, previous) == pytest.approx(2.0)
    assert draw.memory(residual, np.ones(5)) == 0.0


def test_edges_first_in_window_and_missing_edge():
    time = np.arange(0, 10, 0.5)
    wave = np.where(((time > 1) & (time < 2)) | ((time > 3) & (time < 4)) | (time > 7), 1.0, 0.0)
    edges = draw.rising_edges(time, wave, 0.5)
    assert edges == pytest.approx([1.25, 3.25, 7.25])
    assert draw.first_edge_in(edges, [0.0, 2.5], [5.0, 8.0], "phi2") == pytest.approx([1.25, 3.25])
    assert draw.first_edge_in(edges[::-1], [0.0], [5.0], "phi2") == pytest.approx([1.25])
    with pytest.raises(BlockError):
        draw.first_edge_in(edges, [4.0], [7.0], "XO")


def test_swapped_phases_raise():
    first = draw.first_measured()
    waves = synthetic(LEVELS)
    waves["phi2"], waves["xo"] = waves["xo"], waves["phi2"]
    with pytest.raises(BlockError):
        draw.pass_charges(waves, first, len(LEVELS), 1.2)


def test_short_record_raises():
    first = draw.first_measured()
    waves = synthetic(LEVELS)
    keep = waves["time"] < draw.cycle_windows(first + 3, 1)[0][0]
    short = {key: value[keep] for key, value in waves.items()}
    with pytest.raises(BlockError):
        draw.pass_charges(short, first, len(LEVELS), 1.2)


def test_report_units_and_worst_rest_in_both_orders():
    result = draw.parameters(synthetic(draw.LEVELS, offsets=draw.OFFSETS), draw.LEVELS,
                             draw.OFFSETS, 1.2)
    for values in ([1 * FEMTO, -3 * FEMTO], [-3 * FEMTO, 1 * FEMTO]):
        result["samples"]["q_dirty_p_rest"] = values
        figures = dict(line.split(" = ") for line in draw.report(result))
        assert float(figures["q_dirty_p_rest_max_fc"]) == pytest.approx(3.0)
    assert float(figures["g_p_pos_ff"]) == pytest.approx(-500.0, abs=0.5)
    assert float(figures["g_m_neg_ff"]) == pytest.approx(-500.0, abs=0.5)
    assert float(figures["h_p_neg_ff"]) == pytest.approx(400.0, abs=0.5)
    assert float(figures["q_dirty_p_pos_mean_fc"]) > 50
    # the bias falls 2 mV over the record; from the first measured cycle to the last
    end = draw.CLOCK_EDGE + draw.WINDOW_START + len(draw.schedule(draw.LEVELS)) * draw.PERIOD + 1e-9
    span = (len(draw.LEVELS) - 1) * draw.PERIOD
    assert float(figures["vincm_settling_mv"]) == pytest.approx(2.0 * span / end, abs=0.01)


def test_measure_reads_what_the_deck_wrote(tmp_path, monkeypatch):
    waves = synthetic(draw.LEVELS, offsets=draw.OFFSETS)

    def fake_run(env, name, title, body, includes=()):
        (env["dir"] / "model").mkdir(exist_ok=True)
        write_wrdata(env["dir"] / "model" / f"{name}.dat", waves, draw.WAVES)
        return ""

    monkeypatch.setattr(draw, "run_deck", fake_run)
    result = draw.measure(fake_env(tmp_path))
    assert result["g_p"]["1"] == pytest.approx([-0.5e-12], abs=0.5 * FEMTO)


@pytest.mark.parametrize("content", ["", "0 1 0 2\n1e-9 1 1e-9 2\n", "nan"])
def test_garbled_or_missing_data_raises(tmp_path, monkeypatch, content):
    def fake_run(env, name, title, body, includes=()):
        (env["dir"] / "model").mkdir(exist_ok=True)
        (env["dir"] / "model" / f"{name}.dat").write_text(content)
        return ""

    monkeypatch.setattr(draw, "run_deck", fake_run)
    with pytest.raises(BlockError):
        draw.measure(fake_env(tmp_path))


def test_no_data_file_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(draw, "run_deck", lambda *args, **kwargs: "no figures here\n")
    with pytest.raises(BlockError):
        draw.measure(fake_env(tmp_path))


def test_not_finite_charge_raises():
    waves = synthetic(draw.LEVELS, offsets=draw.OFFSETS)
    waves["i(vmcp)"][len(waves["time"]) - 3000] = np.nan
    with pytest.raises(BlockError):
        draw.parameters(waves, draw.LEVELS, draw.OFFSETS, 1.2)


def test_a_stopped_block_prints_no_figure(monkeypatch, capsys):
    from model import bench

    def stopped(env):
        raise BlockError("stopped (timestep too small)")

    monkeypatch.setattr(draw, "measure", stopped)
    monkeypatch.setattr(bench, "environment", lambda: {})
    assert bench.block_main("draw") == 1
    assert " = " not in capsys.readouterr().out


def test_fit_takes_the_unsettled_bias_out():
    vin = np.linspace(0.2, 0.69, 8)[[0, 4, 2, 6, 1, 5, 3, 7]]
    offset = 0.01 * (np.arange(8) % 2)
    drift = 0.02 * np.exp(-np.arange(8) / 3.0) - 0.02 * np.exp(-7 / 3.0)
    charge = 2e-15 * vin ** 2 + 5e-15 * vin + 1e-15 - 0.3e-12 * offset + 0.5e-12 * drift
    coefficients, slope, rms, _ = draw.fit(vin, charge, offset, drift)
    assert coefficients == pytest.approx([2e-15, 5e-15, 1e-15], abs=1e-20)
    assert slope == pytest.approx(-0.3e-12, rel=1e-6)
    # without the drift term the same record reads a wrong slope
    _, blind, _, _ = draw.fit(vin, charge, offset)
    assert abs(blind + 0.3e-12) > 0.01e-12
