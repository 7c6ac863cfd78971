import copy

import numpy as np
import pytest

from model.loops import SETPOINT_M, SETPOINT_P, ModelError, band_mv, simulate

FEMTO = 1e-15


def flat(q):
    return {"v": [0.0, 1.2], "q": [q, q]}


def zero_draw():
    return {"-1": [0.0], "0": [0.0], "1": [0.0]}


def parameters(up=10 * FEMTO, down=10 * FEMTO, offset_cp=0.0, hyst_cp=0.0):
    return {
        "packets": {
            "clean_p_up": flat(up), "clean_p_dn": flat(down),
            "clean_m_up": flat(10 * FEMTO), "clean_m_dn": flat(10 * FEMTO),
            "dirty_p_up": flat(300 * FEMTO), "dirty_m_dn": flat(250 * FEMTO),
            "vcm_up": flat(30 * FEMTO), "vcm_dn": flat(30 * FEMTO),
        },
        "draw": {name: zero_draw() for name in
                 ("q_dirty_p", "q_dirty_m", "q_clean_p", "q_clean_m", "g_p", "g_m", "h_p", "h_m",
                  "q_vcm")},
        "comparators": {"offset_cp": offset_cp, "hyst_cp": hyst_cp, "offset_cm": 0.0,
                        "hyst_cm": 0.0, "offset_dp": 0.0, "hyst_dp": 0.0, "offset_dm": 0.0,
                        "hyst_dm": 0.0, "offset_vcm": 0.0, "hyst_vcm": 0.0},
        "reservoirs": {"c_cp": 100e-12, "c_cm": 100e-12, "c_dp": 30e-12, "c_dm": 20e-12,
                       "c_vcm": 8e-12},
    }


def run(params, cycles=40, start=None, decimation=1):
    return simulate(params, np.zeros(cycles), np.zeros(cycles, dtype=int), start=start,
                    decimation=decimation)


def test_reservoir_climbs_by_known_packets():
    out = run(parameters(up=10 * FEMTO), cycles=13, start={"vcp": SETPOINT_P - 1.05e-3})
    steps = np.diff(out["vcp"])
    # 10 fC on 100 pF is 0.1 mV a cycle: eleven ups take -1.05 mV to +0.05 mV, then it turns round
    assert steps[:11] == pytest.approx(np.full(11, 0.1e-3), rel=1e-9)
    assert steps[11] == pytest.approx(-0.1e-3, rel=1e-9)


def test_up_and_down_sizes_are_not_swapped():
    out = run(parameters(up=20 * FEMTO, down=5 * FEMTO), cycles=200)
    steps = np.diff(out["vcp"][100:])
    assert set(np.round(steps * 1e3, 6)) == {0.2, -0.05}


def test_offset_moves_the_mean_by_exactly_that_much():
    # both start 0.03 mV under their trip points, so neither meets a tie
    base = run(parameters(), cycles=200, start={"vcp": SETPOINT_P - 0.03e-3})
    moved = run(parameters(offset_cp=1e-3), cycles=200, start={"vcp": SETPOINT_P + 0.97e-3})
    shift = (moved["vcp"][100:] - base["vcp"][100:]).mean()
    assert shift == pytest.approx(1e-3, abs=1e-9)


def span_mv(out, first=100):
    return float(np.ptp(out["vcp"][first:])) * 1e3


def test_a_bang_bang_loop_spans_its_two_steps():
    # 20 fC up and 5 fC down: the rail climbs 0.2 mV past its trip and walks down in 0.05 mV
    assert span_mv(run(parameters(up=20 * FEMTO, down=5 * FEMTO), cycles=300)) == pytest.approx(0.2, abs=1e-6)


def test_hysteresis_sign():
    # a trip point lower after an above than after a below holds the rail in a wider cycle
    plain = span_mv(run(parameters(), cycles=300))
    wide = span_mv(run(parameters(hyst_cp=-0.5e-3), cycles=300))
    narrow = span_mv(run(parameters(hyst_cp=+0.5e-3), cycles=300))
    assert plain == pytest.approx(0.1, abs=1e-6)
    assert wide == pytest.approx(0.6, abs=1e-6)
    assert narrow <= plain


def test_draw_pulls_the_clean_rail_down():
    params = parameters()
    params["draw"]["q_clean_p"] = {"-1": [0.0], "0": [0.0], "1": [5 * FEMTO]}
    out = simulate(params, np.zeros(2), np.array([1, 1]), start=None)
    # first cycle: 5 fC out of 100 pF before the sample
    assert out["vcp"][0] == pytest.approx(SETPOINT_P - 0.05e-3, rel=1e-9)


def test_dirty_to_clean_step_term_uses_its_sign():
    params = parameters()
    params["draw"]["g_p"] = {"-1": [0.0], "0": [0.0], "1": [-0.5e-12]}
    out = simulate(params, np.zeros(1), np.array([1]),
                   start=None)
    assert out["vcp"][0] == pytest.approx(SETPOINT_P, abs=1e-12)
    params["draw"]["q_dirty_p"] = {"-1": [0.0], "0": [0.0], "1": [30 * FEMTO]}
    out = simulate(params, np.zeros(1), np.array([1]))
    # dirty 1 mV below clean at XO: -0.5 pF times -1 mV draws -0.5 fC, so the clean rail rises
    assert out["vcp"][0] - SETPOINT_P == pytest.approx(-(-0.5e-12 * -1e-3) / 100e-12, rel=1e-9)


def test_decimation_repeats_the_decision():
    out = run(parameters(), cycles=64, decimation=4, start={"vcp": SETPOINT_P - 2e-3})
    steps = np.round(np.diff(out["vcp"]) * 1e6, 6)
    for k in range(0, 60, 4):
        assert len(set(steps[k:k + 4])) == 1


def test_band_picks_peak_to_peak_in_either_order():
    out = {"vcp": np.array([0.95, 0.9512, 0.9490, 0.95]), "vcm": np.full(4, SETPOINT_M)}
    assert band_mv(out, 0, 4) == pytest.approx(2.2)
    out["vcp"] = out["vcp"][::-1]
    assert band_mv(out, 0, 4) == pytest.approx(2.2)


def test_missing_or_garbled_parameters_fail():
    params = parameters()
    del params["reservoirs"]["c_cm"]
    with pytest.raises(ModelError):
        run(params)
    params = parameters()
    params["packets"]["clean_p_up"] = {"v": [0.9, 1.0], "q": [1e-15]}
    with pytest.raises(ModelError):
        run(params)
    params = parameters()
    params["reservoirs"]["c_cp"] = 0.0
    with pytest.raises(ModelError):
        run(params)
    params = copy.deepcopy(parameters())
    params["draw"]["q_clean_p"] = {"1": "x"}
    with pytest.raises(ModelError):
        run(params)
    with pytest.raises(ModelError):
        band_mv(run(parameters(), cycles=10), 5, 10)


def test_dirty_draw_grows_with_the_dirty_rail():
    params = parameters()
    params["draw"]["h_p"] = {"-1": [0.0], "0": [0.0], "1": [0.5e-12]}
    out = simulate(params, np.zeros(1), np.array([1]), start=None)
    assert out["vdp"][0] == pytest.approx(SETPOINT_P, abs=1e-12)
    params["packets"]["dirty_p_up"] = flat(0.0)
    params["draw"]["q_dirty_p"] = {"-1": [0.0], "0": [0.0], "1": [-3e-15]}
    out = simulate(params, np.zeros(1000), np.ones(1000, dtype=int))
    # charge pushed into the rail each cycle settles where the extra draw cancels it: 6 mV
    assert out["vdp"][-1] - SETPOINT_P == pytest.approx(6e-3, rel=1e-3)


def test_draw_is_never_extrapolated():
    params = parameters()
    params["draw"]["q_clean_p"] = {"-1": [0.0], "0": [0.0], "1": [100 * FEMTO, 0.0]}
    params["draw"]["vin_range"] = {"-1": [-0.7, -0.2], "0": [-0.15, 0.15], "1": [0.4, 0.6]}
    inside = simulate(params, np.array([0.5]), np.array([1]))
    below = simulate(params, np.array([0.2]), np.array([1]))
    above = simulate(params, np.array([0.7]), np.array([1]))
    # 100 fC per volt, so 50 fC at 0.5 V; 0.2 V reads as 0.4 V and 0.7 V as 0.6 V
    assert SETPOINT_P - inside["vcp"][0] == pytest.approx(0.5e-3, rel=1e-9)
    assert SETPOINT_P - below["vcp"][0] == pytest.approx(0.4e-3, rel=1e-9)
    assert SETPOINT_P - above["vcp"][0] == pytest.approx(0.6e-3, rel=1e-9)


def test_a_packet_that_does_not_repeat_is_refused():
    params = parameters()
    params["packets"]["clean_p_up"] = {"v": [0.945, 0.95], "q": [8e-15, 30e-15],
                                       "spread": [0.05e-15, 4e-15]}
    with pytest.raises(ModelError):
        run(params)
    params["packets"]["clean_p_up"]["spread"] = [0.05e-15, 0.2e-15]
    run(params)


def test_a_run_from_a_record_does_not_repeat_its_dirty_packet():
    # the record's dirty rail 5 mV low at PHI2E already holds that cycle's packet
    start = {"vdp": SETPOINT_P - 5e-3}
    out = run(parameters(), cycles=3, start=start)
    assert out["vdp"][0] == pytest.approx(SETPOINT_P - 5e-3, abs=1e-12)
    assert out["vdp"][1] == pytest.approx(SETPOINT_P - 5e-3, abs=1e-12)
    # the decision at XO of the second cycle adds one 300 fC packet on 30 pF, after its sample
    assert out["vdp"][2] == pytest.approx(SETPOINT_P - 5e-3 + 10e-3, abs=1e-9)
