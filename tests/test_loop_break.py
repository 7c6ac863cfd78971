import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_break", ROOT / "benches/loop_break.py")
loop_break = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_break)

OTA = (ROOT / "cells/ota.spice").read_text()
MDAC = (ROOT / "cells/mdac.spice").read_text()


def test_only_the_break_terminals_move():
    written = loop_break.with_break(OTA, MDAC).splitlines()[1:]
    original = (OTA + "\n" + MDAC).splitlines()
    assert len(written) == len(original)
    changed = [(old, new) for old, new in zip(original, written) if old.split() != new.split()]
    assert len(changed) == 13
    for old, new in changed:
        fields = new.split()
        if fields[0].startswith("XSa2"):
            assert fields[3] == "CMS" and old.split()[3] == "CMC"
        elif fields[0].startswith("XMf"):
            assert fields[3] in ("FSP", "FSN") and old.split()[3] in ("VOUTP", "VOUTN")
            assert fields[3][-1] == old.split()[3][-1]
    text = "\n".join(written)
    assert ".subckt ota_break INP INN OUTP OUTN VCM IBIAS PHI1 PHI1B PHI2 PHI2B VDDA VSS CMS" in text
    assert " FSP FSN CMS\n" in text
    assert "VDDA VSS CMS ota_break" in text
    assert ".ends mdac_break" in text and ".ends ota_break" in text


def test_bank_b_and_the_output_keep_their_nodes():
    text = loop_break.with_break(OTA, MDAC)
    assert "XSb2pn BBP PHI1 CMC VSS" in text
    assert "XM6ca OUTP CMC VDDA VDDA" in text
    assert "Xota TN TP VOUTP VOUTN" in text


def test_missing_switch_fails():
    garbled = "\n".join(line for line in MDAC.splitlines() if not line.startswith("XMfnp"))
    with pytest.raises(loop_break.NetlistError, match="XMfnp"):
        loop_break.with_break(OTA, garbled)


def test_switch_without_the_terminal_fails():
    garbled = OTA.replace("XSa2pp ABP PHI2B CMC", "XSa2pp ABP PHI2B CMX")
    with pytest.raises(loop_break.NetlistError, match="XSa2pp"):
        loop_break.with_break(garbled, MDAC)


def test_missing_subcircuit_fails():
    with pytest.raises(loop_break.NetlistError):
        loop_break.with_break(OTA.replace(".ends ota", ".ends"), MDAC)
    with pytest.raises(loop_break.NetlistError):
        loop_break.with_break(OTA, MDAC.replace(" ota\n", " ota2\n"))
