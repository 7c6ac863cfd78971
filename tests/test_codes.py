import math

import pytest
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gen_codes", ROOT / "tests/cases/gen_codes.py")
gen_codes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_codes)


def test_sub_adc_thresholds():
    assert gen_codes.stage_code(0.176) == 1
    assert gen_codes.stage_code(0.174) == 0
    assert gen_codes.stage_code(-0.174) == 0
    assert gen_codes.stage_code(-0.176) == -1


def test_levels_are_reproducible_and_in_range():
    first = gen_codes.random_levels(300)
    assert first == gen_codes.random_levels(300)
    assert all(-0.7 <= v <= 0.7 for v in first)
    assert min(first) < -0.6 and max(first) > 0.6


def test_pwl_holds_each_value_for_one_period():
    text = gen_codes.pwl([0.1, 0.2, 0.2, 0.3])
    assert text == "0.00n 0.1 22.00n 0.1 22.10n 0.2 62.00n 0.2 62.10n 0.3"


def test_committed_stimuli_match_their_generator(tmp_path):
    levels = gen_codes.random_levels(gen_codes.CYCLES)
    codes = [gen_codes.stage_code(v) for v in levels]
    gen_codes.write(tmp_path / "random.spice", "x", levels, codes)
    committed = (ROOT / "tests/cases/codes_random.spice").read_text().splitlines()[2:]
    assert (tmp_path / "random.spice").read_text().splitlines()[2:] == committed


def test_sine_codes_follow_the_sampled_value():
    _, samples, codes = gen_codes.sine_sources(cycles=256)
    assert codes == [gen_codes.stage_code(v) for v in samples]
    # 127 of 256: sample k is -(-1)^k 0.7 sin(pi k / 128), so the codes swing from -1 to +1
    # every cycle near k = 64 and stay at 0 near k = 0 and 128
    assert samples[0] == 0.0
    assert samples[64] == pytest.approx(-0.7, abs=1e-9)
    assert samples[65] == pytest.approx(0.7 * math.sin(math.pi * 65 / 128), abs=1e-9)
    assert codes[60:68] == [-1, 1, -1, 1, -1, 1, -1, 1]
    assert codes[126:131] == [0, 0, 0, 0, 0]
    assert codes.count(1) == codes.count(-1)
