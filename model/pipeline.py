"""A 10-bit pipeline on the regulated references: 1.5-bit first stage, ideal 9-bit back end."""
import numpy as np

FULL_SCALE = 0.7  # differential reference VREFP - VREFM, volts
THRESHOLD = 0.175  # ideal sub-ADC
BACK_END_BITS = 9


class SpectrumError(RuntimeError):
    """A record that is not a coherent sine."""


def coherent_sine(points, bins, amplitude):
    """Samples of a sine with exactly bins periods in the record; bins must be odd."""
    if bins % 2 == 0 or not 0 < bins < points / 2:
        raise SpectrumError(f"{bins} bins in {points} points is not coherent and odd")
    phase = 2 * np.pi * bins * np.arange(points) / points
    return amplitude * np.sin(phase + 0.1)


def stage_codes(vin):
    return np.where(vin > THRESHOLD, 1, np.where(vin < -THRESHOLD, -1, 0))


def convert(vin, codes, references):
    """Output of the pipeline, in units of the nominal full scale.

    The first stage amplifies by two and subtracts D times its reference; the back end quantises
    the residue against the same reference, as every stage shares the regulated references. So
    a constant reference error is a gain error, and only its variation from sample to sample
    shows as noise.
    """
    vin, codes, references = (np.asarray(x, dtype=float) for x in (vin, codes, references))
    if not (vin.shape == codes.shape == references.shape):
        raise SpectrumError("input, codes and references differ in length")
    residue = 2 * vin - codes * references
    levels = 2 ** BACK_END_BITS
    back_end = np.clip(np.floor((residue / references + 1) * levels / 2), 0, levels - 1)
    return codes / 2 + (back_end + 0.5) / levels - 0.5


def sndr_db(output, bins):
    """Signal to noise and distortion of a coherent record: the signal bin against all others but DC."""
    output = np.asarray(output, dtype=float)
    if output.size < 64 or not np.all(np.isfinite(output)):
        raise SpectrumError("record too short or not finite")
    power = np.abs(np.fft.rfft(output)) ** 2
    signal = power[bins]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise SpectrumError("no signal or no error in the record")
    return float(10 * np.log10(signal / rest))


def ideal_quantiser(vin, bits):
    """Mid-rise quantiser over the nominal full scale, output in units of it."""
    levels = 2 ** bits
    codes = np.clip(np.floor((np.asarray(vin) / FULL_SCALE + 1) * levels / 2), 0, levels - 1)
    return (codes + 0.5) * 2 / levels - 1
