import pytest

from model import reservoirs
from model.reservoirs import (area_capacitance, cap_corner, rail_capacitance, sidewall_capacitance,
                              spice_value, subckt_body)
from model.spice import BlockError

CJSW = 40e-18

CORNER = """* corners
.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0
.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_bcs
.param cap_carea = 0.9*1.5E-15
.ENDL cap_bcs

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.ENDL cap_wcs
"""

MODELS = """.model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)
"""

CORE = """* extracted
.subckt nenreg_core VREFP_C VREFM_C VDD VSS
X7 VREFP_C VSS cap_cmim l=64.55u w=64.55u
X8 VREFP_C VSS cap_cmim l=64.55u
+ w=64.55u m=2
X9 VSS VREFM_C cap_cmim l=10u w=20u
X10 other VSS cap_cmim l=50u w=50u
Cw1 VREFP_C PKC 2f
Cw2 VREFM_C VREFP_C 1.5f
Cw3 VREFP_C VREFP_C 9f
XM1 VREFP_C g VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends nenreg_core
"""


def cmim(width, length, carea=1.5e-15, copies=1):
    return copies * (carea * width * length + CJSW * 2 * (width + length))


@pytest.mark.parametrize("text, value", [
    ("1.1*1.5E-15", 1.65e-15), ("0.9*1.5E-15", 1.35e-15), ("4.5f", 4.5e-15), ("64.55u", 64.55e-6),
    ("2.5meg", 2.5e6), ("54F", 54e-15), ("{2*3p}", 6e-12), ("'1e-3/2'", 5e-4), ("-(2n)", -2e-9),
    ("40E-18", 40e-18), ("16", 16.0),
])
def test_values(text, value):
    assert spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "3e", "1.5x", "sqrt(2)", "2**3", "cap_carea", "4.5fF"])
def test_unreadable_values_fail(text):
    with pytest.raises(BlockError):
        spice_value(text)


def test_clean_rails_with_copies_continuations_and_wires():
    body = subckt_body(CORE, "nenreg_core")
    expected_p = cmim(64.55, 64.55) + cmim(64.55, 64.55, copies=2) + 2e-15 + 1.5e-15
    assert rail_capacitance(body, "VREFP_C", 1.5e-15, CJSW) == pytest.approx(expected_p, rel=1e-12)
    # the bottom plate on the rail counts as well, and the rail-to-rail wire on both rails
    expected_m = cmim(20, 10) + 1.5e-15
    assert rail_capacitance(body, "vrefm_c", 1.5e-15, CJSW) == pytest.approx(expected_m, rel=1e-12)


def test_area_scales_only_the_area_term():
    body = subckt_body(CORE, "nenreg_core")
    low = rail_capacitance(body, "VREFM_C", 1.35e-15, CJSW)
    high = rail_capacitance(body, "VREFM_C", 1.65e-15, CJSW)
    assert high - low == pytest.approx(0.3e-15 * 200, rel=1e-9)


def test_rail_without_capacitor_fails():
    body = subckt_body(CORE, "nenreg_core")
    with pytest.raises(BlockError):
        rail_capacitance(body, "VCM", 1.5e-15, CJSW)


@pytest.mark.parametrize("line", ["X1 VREFP_C VSS cap_cmim l=10u",
                                  "X1 VREFP_C VSS cap_cmim l=10u w={sqrt(c)}",
                                  "C1 VREFP_C VSS"])
def test_unreadable_capacitor_fails(line):
    with pytest.raises(BlockError):
        rail_capacitance([line], "VREFP_C", 1.5e-15, CJSW)


def test_missing_subckt_fails():
    with pytest.raises(BlockError):
        subckt_body(CORE, "nenreg")
    with pytest.raises(BlockError):
        subckt_body(CORE.replace(".ends nenreg_core", ""), "nenreg_core")


@pytest.mark.parametrize("section, value", [("cap_wcs", 1.65e-15), ("cap_bcs", 1.35e-15),
                                            ("cap_typ", 1.5e-15)])
def test_section_of_the_corner(section, value):
    assert area_capacitance(CORNER, section) == pytest.approx(value, rel=1e-12)


def test_unknown_section_fails():
    with pytest.raises(BlockError):
        area_capacitance(CORNER, "cap_typ_stat")


def test_sidewall():
    assert sidewall_capacitance(MODELS) == pytest.approx(40e-18, rel=1e-12)
    with pytest.raises(BlockError):
        sidewall_capacitance(MODELS.replace("CJSW=40E-18", ""))
    with pytest.raises(BlockError):
        sidewall_capacitance(MODELS.replace("CJSW=40E-18", "CJSW=cap_cpara"))


def test_header_section():
    header = "* ss_cold\n.lib /kit/models/cornerMOSlv.lib mos_ss\n.lib /kit/models/cornerCAP.lib cap_wcs\n"
    path, section = cap_corner(header)
    assert str(path) == "/kit/models/cornerCAP.lib" and section == "cap_wcs"
    with pytest.raises(BlockError):
        cap_corner("* tt\n.lib /kit/models/cornerMOSlv.lib mos_tt\n")


def write_run(tmp_path, section="cap_wcs", core=CORE):
    (tmp_path / "cornerCAP.lib").write_text(CORNER)
    (tmp_path / "capacitors_mod.lib").write_text(MODELS)
    header = tmp_path / "header.spice"
    header.write_text(f".lib {tmp_path / 'cornerCAP.lib'} {section}\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(core)
    return {"header": header, "netlist": netlist}


def test_measure_reads_the_selected_corner(tmp_path):
    wcs = reservoirs.measure(write_run(tmp_path, "cap_wcs"))
    bcs = reservoirs.measure(write_run(tmp_path, "cap_bcs"))
    assert wcs["c_cm"] == pytest.approx(cmim(20, 10, 1.65e-15) + 1.5e-15, rel=1e-12)
    assert bcs["c_cm"] == pytest.approx(cmim(20, 10, 1.35e-15) + 1.5e-15, rel=1e-12)
    # cells/nenreg.spice: 141.4 um square and 30 fF of wire on VREFP_D
    assert wcs["c_dp"] == pytest.approx(cmim(141.4, 141.4, 1.65e-15) + 30e-15, rel=1e-9)
    assert set(wcs) == {"c_cp", "c_cm", "c_dp", "c_dm", "c_vcm"}


def test_missing_files_fail(tmp_path):
    env = write_run(tmp_path)
    (tmp_path / "capacitors_mod.lib").unlink()
    with pytest.raises(BlockError):
        reservoirs.measure(env)
    env = write_run(tmp_path)
    env["netlist"] = tmp_path / "absent.spice"
    with pytest.raises(BlockError):
        reservoirs.measure(env)
