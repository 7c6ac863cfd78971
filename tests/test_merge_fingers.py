import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

HEAD = [".subckt core A B G VDD VSS"]
TAIL = ["Cw0 A VSS 1e-15", ".ends core"]


def fields(line):
    tokens = line.split()
    return tokens[:6], dict(t.split("=", 1) for t in tokens[6:])


def test_two_equal_fingers_become_one_with_m2():
    finger = "sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.13u pre_layout=0"
    lines = HEAD + [f"X0 A G B VSS {finger}", f"X1 A G B VSS {finger}"] + TAIL
    merged, before, after = merge_fingers.merge(lines)
    assert (before, after) == (2, 1)
    mos = [line for line in merged if line.startswith("X")]
    assert len(mos) == 1
    nets, params = fields(mos[0])
    assert nets == ["X0", "A", "G", "B", "VSS", "sg13_lv_nmos"]
    assert params["m"] == "2"
    assert merge_fingers.number(params["ad"]) == pytest.approx(0.2e-12)
    assert merge_fingers.number(params["as"]) == pytest.approx(0.1e-12)
    assert params["w"] == "1u" and params["l"] == "0.13u" and params["pre_layout"] == "0"
    # every other line is kept, in its place
    assert merged[0] == HEAD[0] and merged[-2:] == TAIL


def test_a_turned_finger_merges_with_its_areas_turned():
    # the second finger has drain and source exchanged; its source side (on A) is the large one
    lines = HEAD + [
        "X0 A G B VSS sg13_lv_nmos ad=0.3p pd=3u as=0.1p ps=1u w=1u l=0.13u",
        "X1 B G A VSS sg13_lv_nmos ad=0.1p pd=1u as=0.5p ps=5u w=1u l=0.13u",
    ] + TAIL
    merged, before, after = merge_fingers.merge(lines)
    assert (before, after) == (2, 1)
    nets, params = fields([line for line in merged if line.startswith("X")][0])
    assert nets[1:4] == ["A", "G", "B"]
    # m times the mean is the drawn sum on each side: A side 0.3p + 0.5p, B side 0.1p + 0.1p
    assert 2 * merge_fingers.number(params["ad"]) == pytest.approx(0.8e-12)
    assert 2 * merge_fingers.number(params["as"]) == pytest.approx(0.2e-12)
    assert 2 * merge_fingers.number(params["pd"]) == pytest.approx(8e-6)
    assert 2 * merge_fingers.number(params["ps"]) == pytest.approx(2e-6)


def test_fingers_that_differ_stay_apart():
    lines = HEAD + [
        "X0 A G B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u",
        "X1 A B G VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u",  # other gate
        "X2 A G B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=0.13u",  # other width
        "X3 A G B VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u",  # other model
    ] + TAIL
    merged, before, after = merge_fingers.merge(lines)
    assert (before, after) == (4, 4)
    assert not any(" m=" in line for line in merged)


def test_scale_suffixes():
    assert merge_fingers.number("2.24543m") == pytest.approx(2.24543e-3)
    assert merge_fingers.number("0.1406p") == pytest.approx(0.1406e-12)
    assert merge_fingers.number("1e-15") == pytest.approx(1e-15)


@pytest.mark.parametrize("bad", [
    "X0 A G B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l",      # no value
    "X0 A G B VSS sg13_lv_nmos pd=1u as=0.1p ps=1u w=1u l=0.13u",        # no ad
    "X0 A G B VSS sg13_lv_nmos ad=0.1q pd=1u as=0.1p ps=1u w=1u l=1u",   # unknown suffix
    "X0 A G B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u m=2",
    "X0 A G B VSS sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u",   # a model not read
    "+ w=1u",
])
def test_garbled_lines_fail(bad):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + [bad] + TAIL)


def test_a_netlist_without_subcircuit_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 A G B VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u"])
