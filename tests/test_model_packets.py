import numpy as np
import pytest

from model import packets
from model.packets import (CELLS, COUNTER, PERIOD, START, bidir_sizes, check_clock, check_decisions,
                           group_by_level, packets_from_waves, schedule, window_differences,
                           window_edges)
from model.spice import BlockError

VDD = 1.2
STEP = 50e-12

BIDIR = """* clean reference source
.subckt qsrc_bidir RAIL PK UP DN VDD VSS c_up=4.5f c_dn=12.5f
XCu top_u bot_u cap_cmim w=1u l=1u
.ends qsrc_bidir
"""

CORE = """* nenreg core
.subckt nenreg_core VREFP_C VREFM_C VDD VSS
XSRCP VREFP_C PKC belowp abovep VDD VSS qsrc_bidir
XSRCM VREFM_C PKC belowm abovem VDD VSS qsrc_bidir
+ c_up=2.5f c_dn=54f
.ends nenreg_core
"""


def test_sizes_from_the_core_and_the_cell_defaults():
    sizes = bidir_sizes(CORE, BIDIR)
    assert sizes["c_up_cp"] == pytest.approx(4.5e-15)
    assert sizes["c_dn_cp"] == pytest.approx(12.5e-15)
    assert sizes["c_up_cm"] == pytest.approx(2.5e-15)
    assert sizes["c_dn_cm"] == pytest.approx(54e-15)


def test_an_edited_default_reaches_vrefp_only():
    sizes = bidir_sizes(CORE, BIDIR.replace("c_up=4.5f", "c_up=4.5p"))
    assert sizes["c_up_cp"] == pytest.approx(4.5e-12)
    assert sizes["c_up_cm"] == pytest.approx(2.5e-15)


def test_the_instance_wins_over_the_default():
    sizes = bidir_sizes(CORE.replace("qsrc_bidir\nXSRCM", "qsrc_bidir c_dn=20f\nXSRCM"), BIDIR)
    assert sizes["c_dn_cp"] == pytest.approx(20e-15)
    assert sizes["c_up_cp"] == pytest.approx(4.5e-15)


def test_sizes_reach_the_deck():
    sizes = bidir_sizes(CORE, BIDIR.replace("c_up=4.5f", "c_up=4.5p"))
    deck = packets.cells_deck({"vdd": VDD}, sizes, schedule(0))
    line = [row for row in deck.splitlines() if row.startswith("Xclean_p ")][0]
    assert "c_up=4.5e-12" in line and "c_dn=1.25e-14" in line


@pytest.mark.parametrize("core, bidir", [
    (CORE.replace("XSRCM", "XOTHER"), BIDIR),
    (CORE, BIDIR.replace("c_up=4.5f ", "")),
    (CORE, BIDIR.replace(".subckt qsrc_bidir", ".subckt qsrc_other")),
    (CORE, BIDIR.replace("c_up=4.5f", "c_up={4.5f*k}")),
])
def test_missing_or_unreadable_sizes_fail(core, bidir):
    with pytest.raises(BlockError):
        bidir_sizes(core, bidir)


def test_schedule():
    rows = schedule(0)
    assert len(rows) == 12 and all(measured for _, _, measured in rows)
    assert [direction for _, direction, _ in rows] == ["up"] * 6 + ["dn"] * 6
    rows = schedule(1, warmup=1)
    assert len(rows) == 19 and not rows[0][2] and not rows[1][2] and rows[2][2] and rows[3][2]
    assert sum(measured for _, _, measured in rows) == 12


def test_decisions_change_inside_the_window_of_the_new_request():
    edges = window_edges(4)
    points = packets.decision_steps([True, True, False, False], 2.5e-9, VDD)
    changes = [time for (time, value), (_, after) in zip(points, points[1:]) if value != after]
    assert len(changes) == 1
    # CLK rises 7.5 ns into window 2, the decision follows 2.5 ns later
    assert changes[0] == pytest.approx(edges[2] + 7.5e-9 + 2.5e-9)
    assert points[0][1] == VDD and points[-1][1] == 0.0


def test_rail_steps_at_window_starts():
    edges = window_edges(3)
    points = packets.stepped([0.1, 0.1, 0.2], edges)
    assert points == [(0.0, 0.1), (edges[2], 0.1), (edges[2] + packets.RAMP, 0.2)]


def test_window_differences():
    time = np.linspace(0, 100e-9, 1001)
    edges = np.array([10e-9, 30e-9, 35e-9])
    assert window_differences(time, 2 * time, edges) == pytest.approx([40e-9, 10e-9])
    with pytest.raises(BlockError):
        window_differences(time[:300], 2 * time[:300], edges)


def synthetic(rows, packet, rails=CELLS):
    """Waves of one packet a window, each a step of the counters in the middle of PKC."""
    edges = window_edges(len(rows))
    time = np.arange(0, edges[-1] + 1e-9, STEP)
    phase = np.mod(time - START, PERIOD)
    pkd = np.where((phase > 3e-9) & (phase < 18e-9), VDD, 0.0)
    pkc = np.where((phase > 11.5e-9) & (phase < 17.5e-9), VDD, 0.0)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(rows) - 1)
    after = (time - edges[index] > 14e-9) & (time >= edges[0])
    waves = {"time": time, "pkd": pkd, "pkc": pkc}
    for name, (setpoint, step, directions) in rails.items():
        asked = [directions[0] if len(directions) == 1 else direction for _, direction, _ in rows]
        charges = [packet(name, setpoint + offset * step, direction)
                   for (offset, _, _), direction in zip(rows, asked)]
        # the counter runs up with charge out of the rail
        out = [-charge if direction == "up" else charge for charge, direction in zip(charges, asked)]
        running = np.concatenate(([0.0], np.cumsum(out)))
        waves["q_" + name] = (running[index] + np.where(after, np.asarray(out)[index], 0.0)) / COUNTER
    return waves


def linear(name, volts, direction):
    """Up packets fall with the rail, down packets rise with it, each source its own scale."""
    scale = {"clean_p": 1.0, "clean_m": 2.0, "dirty_p": 50.0, "dirty_m": 40.0, "vcm": 3.0}[name]
    if direction == "up":
        return scale * (2.4 - volts) * 1e-15
    return scale * volts * 1e-15


def test_packets_with_their_levels_and_signs():
    rows = schedule(0)
    result = packets_from_waves(synthetic(rows, linear), CELLS, rows, VDD)
    assert result["clean_p_up"]["v"] == pytest.approx([0.945, 0.95, 0.955])
    assert result["clean_p_up"]["q"] == pytest.approx([1.455e-15, 1.45e-15, 1.445e-15], rel=1e-9)
    assert result["clean_p_dn"]["q"] == pytest.approx([0.945e-15, 0.95e-15, 0.955e-15], rel=1e-9)
    assert result["clean_m_dn"]["q"] == pytest.approx([0.49e-15, 0.5e-15, 0.51e-15], rel=1e-9)
    assert result["vcm_up"]["v"] == pytest.approx([0.58, 0.6, 0.62])
    assert result["vcm_up"]["q"] == pytest.approx([5.46e-15, 5.4e-15, 5.34e-15], rel=1e-9)
    assert result["vcm_dn"]["q"] == pytest.approx([1.74e-15, 1.8e-15, 1.86e-15], rel=1e-9)
    # the dirty sources keep every window, so each level has four packets
    assert result["dirty_p_up"]["v"] == pytest.approx([0.93, 0.95, 0.97])
    assert result["dirty_p_up"]["q"] == pytest.approx([73.5e-15, 72.5e-15, 71.5e-15], rel=1e-9)
    assert result["dirty_m_dn"]["q"] == pytest.approx([9.2e-15, 10e-15, 10.8e-15], rel=1e-9)
    assert "dirty_p_dn" not in result and "dirty_m_up" not in result
    assert max(max(table["spread"]) for table in result.values()) < 1e-21


def test_skipped_windows_are_left_out():
    rows = schedule(1, warmup=1)

    def disturbed(name, volts, direction):
        return linear(name, volts, direction)

    waves = synthetic(rows, disturbed)
    # a rail step lands in the first window of every segment and in the warm-up window
    edges = window_edges(len(rows))
    for index, (_, _, measured) in enumerate(rows):
        if not measured:
            late = waves["time"] > edges[index] + 1e-9
            waves["q_clean_p"] = waves["q_clean_p"] + np.where(late, 500e-15 / COUNTER, 0.0)
    result = packets_from_waves(waves, CELLS, rows, VDD)
    assert result["clean_p_up"]["q"] == pytest.approx([1.455e-15, 1.45e-15, 1.445e-15], rel=1e-9)


@pytest.mark.parametrize("order", [(1.0, 1.2), (1.2, 1.0)])
def test_mean_and_spread_in_either_order(order):
    table = group_by_level([order[0], order[1], 5.0, 7.0], [0.5, 0.5, 0.6, 0.6], [True] * 4)
    assert table["v"] == [0.5, 0.6]
    assert table["q"] == pytest.approx([1.1, 6.0])
    assert table["spread"] == pytest.approx([0.2, 2.0])


def test_levels_come_out_ascending():
    table = group_by_level([3.0, 3.0, 1.0, 1.0], [0.7, 0.7, 0.2, 0.2], [True] * 4)
    assert table["v"] == [0.2, 0.7] and table["q"] == [1.0, 3.0]


def test_one_packet_at_a_level_fails():
    with pytest.raises(BlockError):
        group_by_level([1.0, 2.0, 3.0], [0.5, 0.5, 0.6], [True] * 3)
    with pytest.raises(BlockError):
        group_by_level([1.0, 2.0], [0.5, 0.5], [False, False])


def test_clock_checks():
    rows = schedule(0)
    waves = synthetic(rows, linear)
    edges = window_edges(len(rows))
    check_clock(waves["time"], waves["pkc"], edges, VDD, "pkc")
    held = waves["pkc"].copy()
    held[np.abs(waves["time"] - edges[3]) < 1e-9] = VDD
    with pytest.raises(BlockError):
        check_clock(waves["time"], held, edges, VDD, "pkc")
    double = waves["pkc"].copy()
    double[(waves["time"] > edges[4] + 1e-9) & (waves["time"] < edges[4] + 2e-9)] = VDD
    with pytest.raises(BlockError):
        check_clock(waves["time"], double, edges, VDD, "pkc")
    missing = waves["pkc"].copy()
    missing[(waves["time"] > edges[5]) & (waves["time"] < edges[6])] = 0.0
    with pytest.raises(BlockError):
        check_clock(waves["time"], missing, edges, VDD, "pkc")


def test_decision_check():
    rows = schedule(1, warmup=1)
    edges = window_edges(len(rows))
    time = np.arange(0, edges[-1] + 1e-9, STEP)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(rows) - 1)
    asked = np.array([VDD if rows[k][1] == "up" else 0.0 for k in index])
    check_decisions(time, asked, VDD - asked, edges, rows, VDD, "core")
    wrong = asked.copy()
    wrong[index == 5] = VDD - wrong[index == 5]
    with pytest.raises(BlockError):
        check_decisions(time, wrong, VDD - asked, edges, rows, VDD, "core")
    # a skipped window may decide either way
    free = asked.copy()
    free[index == 1] = VDD - free[index == 1]
    check_decisions(time, free, VDD - free, edges, rows, VDD, "core")


def test_short_record_fails():
    rows = schedule(0)
    waves = synthetic(rows, linear)
    cut = {key: value[: len(value) // 2] for key, value in waves.items()}
    with pytest.raises(BlockError):
        packets_from_waves(cut, CELLS, rows, VDD)


def test_setpoint_scalar():
    assert packets.at_setpoint({"v": [0.945, 0.95], "q": [1.0, 2.0]}, 0.95) == 2.0
    with pytest.raises(BlockError):
        packets.at_setpoint({"v": [0.945, 0.955], "q": [1.0, 2.0]}, 0.95)


def write_columns(path, columns, rows=5):
    table = np.zeros((rows, 2 * columns))
    table[:, 0::2] = np.linspace(0, 1e-9, rows)[:, None]
    np.savetxt(path, table)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_garbled_files_fail(tmp_path):
    good = tmp_path / "good.dat"
    write_columns(good, len(CELLS) + 2)
    assert set(packets.load(good, CELLS)) == {"time", "pkd", "pkc"} | {f"q_{n}" for n in CELLS}
    wrong = tmp_path / "wrong.dat"
    write_columns(wrong, len(CELLS))
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    text = tmp_path / "text.dat"
    text.write_text("time q\nnot numbers\n")
    for path in (wrong, empty, text, tmp_path / "absent.dat"):
        with pytest.raises(BlockError):
            packets.load(path, CELLS)
