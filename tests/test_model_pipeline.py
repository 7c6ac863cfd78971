import numpy as np
import pytest

from model.pipeline import (FULL_SCALE, SpectrumError, coherent_sine, convert, ideal_quantiser,
                            sndr_db, stage_codes)

POINTS = 4096
BINS = 2047


def test_ideal_10_bit_quantiser_sndr():
    vin = coherent_sine(POINTS, BINS, FULL_SCALE * (1 - 1e-9))
    assert sndr_db(ideal_quantiser(vin, 10), BINS) == pytest.approx(61.96, abs=0.1)


def test_pipeline_with_ideal_references_is_a_10_bit_converter():
    vin = coherent_sine(POINTS, BINS, FULL_SCALE * (1 - 1e-9))
    output = convert(vin, stage_codes(vin), np.full(POINTS, FULL_SCALE))
    assert sndr_db(output, BINS) == pytest.approx(61.96, abs=0.15)
    assert np.max(np.abs(output * FULL_SCALE - vin)) <= FULL_SCALE / 512 * 1.01


def test_constant_reference_error_is_a_gain_error():
    vin = coherent_sine(POINTS, BINS, 0.6)
    ideal = sndr_db(convert(vin, stage_codes(vin), np.full(POINTS, FULL_SCALE)), BINS)
    shifted = sndr_db(convert(vin, stage_codes(vin), np.full(POINTS, FULL_SCALE + 2e-3)), BINS)
    assert shifted == pytest.approx(ideal, abs=0.3)


def test_reference_variation_costs_sndr_and_more_costs_more():
    vin = coherent_sine(POINTS, BINS, 0.6)
    rng = np.random.default_rng(3)
    small = FULL_SCALE + 0.5e-3 * rng.standard_normal(POINTS)
    large = FULL_SCALE + 5e-3 * rng.standard_normal(POINTS)
    ideal = sndr_db(convert(vin, stage_codes(vin), np.full(POINTS, FULL_SCALE)), BINS)
    loss_small = ideal - sndr_db(convert(vin, stage_codes(vin), small), BINS)
    loss_large = ideal - sndr_db(convert(vin, stage_codes(vin), large), BINS)
    assert 0 <= loss_small < loss_large
    assert loss_large > 1.0


def test_stage_codes_thresholds_and_sign():
    assert list(stage_codes(np.array([-0.2, -0.1, 0.0, 0.1, 0.2]))) == [-1, 0, 0, 0, 1]


def test_incoherent_or_bad_records_fail():
    with pytest.raises(SpectrumError):
        coherent_sine(POINTS, 2048, 0.5)
    with pytest.raises(SpectrumError):
        sndr_db(np.zeros(10), 3)
    with pytest.raises(SpectrumError):
        sndr_db(np.full(POINTS, np.nan), BINS)
    with pytest.raises(SpectrumError):
        convert(np.zeros(4), np.zeros(3), np.zeros(4))
