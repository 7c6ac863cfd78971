"""Input-referred noise of the clean comparators over their integration window."""

import numpy as np

from model.spice import BlockError, read_wrdata, run_deck

# This is an estimate from .noise, because ngspice has no periodic noise analysis. A transient
# of each comparator at +0.1 mV gives the integration time (CK rising to the preamplifier
# clock pa falling at the decision) and the drain and tail voltages halfway through it. A copy
# is then held in that state (pa forced on, drains and tail tied to their mid-window voltages
# through 1 H) and its input-referred density is integrated from 250 kHz, the span of the
# 200-cycle band record, to the noise bandwidth 1/(2*T_int) of the window. The output noise is
# referred to the input by the gain at 250 kHz, not point by point: the isolation pole (about
# 26 MHz) lies inside the band, and the comparator decides on a slow input.
LOW_FREQUENCY = 250e3
POINTS_PER_DECADE = 20

CELLS = {
    "cp": ("cmp_clean_n", 0.95),
    "cm": ("cmp_clean_p", 0.25),
}

WINDOW = """
Vdd vdd 0 {vdd}
Vrst rst 0 0
Vck ck_src 0 PWL(0 0 2n 0 2.1n {vdd} 11.4n {vdd} 11.5n 0)
Rck ck_src ck 100
Vset_cp set_cp 0 0.95
Vin_cp in_cp 0 0.9501
Vset_cm set_cm 0 0.25
Vin_cm in_cm 0 0.2501
Xcp in_cp set_cp ck rst outp_cp outn_cp vdd 0 cmp_clean_n
Xcm in_cm set_cm ck rst outp_cm outn_cm vdd 0 cmp_clean_p

.control
set num_threads=1
save ck xcp.pa xcp.dip xcp.din xcp.ct xcm.pa xcm.dip xcm.din xcm.ct
tran 5p 6n
wrdata noise_window.dat v(ck) v(xcp.pa) v(xcp.dip) v(xcp.din) v(xcp.ct) v(xcm.pa) v(xcm.dip) v(xcm.din) v(xcm.ct)
.endc
"""
WINDOW_NAMES = ["ck", "pa_cp", "dip_cp", "din_cp", "ct_cp", "pa_cm", "dip_cm", "din_cm", "ct_cm"]

# Inputs come from ideal sources, so that only the cell's own noise counts. The hold loads
# signal and noise alike, so the input-referred figure does not depend on its value.
HELD = """
Vdd vdd 0 {{vdd}}
Vrst rst 0 0
Vck ck 0 0
Vin_cp in_cp 0 0.95 ac 1
Vset_cp set_cp 0 0.95
Xcp in_cp set_cp ck rst outp_cp outn_cp vdd 0 cmp_clean_n
Vmid_cp mid_cp 0 {mid_cp}
Lmid_cpp xcp.dip mid_cp 1
Lmid_cpn xcp.din mid_cp 1
Vct_cp ct_cp 0 {ct_cp}
Lct_cp xcp.ct ct_cp 1
Vpa_cp xcp.pa 0 {{vdd}}
Vpab_cp xcp.pab 0 0

Vin_cm in_cm 0 0.25 ac 1
Vset_cm set_cm 0 0.25
Xcm in_cm set_cm ck rst outp_cm outn_cm vdd 0 cmp_clean_p
Vmid_cm mid_cm 0 {mid_cm}
Lmid_cmp xcm.dip mid_cm 1
Lmid_cmn xcm.din mid_cm 1
Vct_cm ct_cm 0 {ct_cm}
Lct_cm xcm.ct ct_cm 1
Vpa_cm xcm.pa 0 {{vdd}}
Vpab_cm xcm.pab 0 0

.control
set num_threads=1
noise v(xcp.dip,xcp.din) vin_cp dec {points} {low} {top_cp}
setplot noise1
wrdata noise_cp.dat onoise_spectrum inoise_spectrum
noise v(xcm.dip,xcm.din) vin_cm dec {points} {low} {top_cm}
setplot noise3
wrdata noise_cm.dat onoise_spectrum inoise_spectrum
.endc
"""


def crossing(time, wave, level, rising, after=-np.inf):
    """First time after `after` at which wave crosses level the given way, interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    high = wave > level
    turns = (~high[:-1] & high[1:]) if rising else (high[:-1] & ~high[1:])
    found = np.nonzero(turns & (time[1:] > after))[0]
    if not len(found):
        raise BlockError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V")
    index = found[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_state(time, clock, pa, dip, din, ct, supply):
    """Integration time and the drain and tail voltages halfway through the window."""
    half = supply / 2
    start = crossing(time, clock, half, rising=True)
    stop = crossing(time, pa, half, rising=False, after=start)
    middle = (start + stop) / 2
    drains = (np.interp(middle, time, dip) + np.interp(middle, time, din)) / 2
    return stop - start, float(drains), float(np.interp(middle, time, ct))


def integrate_density(frequency, density):
    """Integral of a power density over frequency, a power law between neighbouring points.

    This is how ngspice sums its own noise totals, exact for a density falling as 1/f or
    flat, where a trapezoid on a logarithmic sweep would overstate the low end.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise BlockError("a noise spectrum needs two or more rising frequencies with positive density")
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        ratio = np.log(f2 / f1)
        exponent = np.log(s2 / s1) / ratio
        if abs(exponent + 1) < 1e-10:
            total += s1 * f1 * ratio
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def input_referred(frequency, output_density, input_density):
    """Rms output noise over the sweep divided by the gain at its first point (V rms)."""
    output_density = np.asarray(output_density, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    gain = output_density[0] / input_density[0]
    return float(np.sqrt(integrate_density(frequency, output_density ** 2)) / gain)


def measure(env):
    supply = env["vdd"]
    run_deck(env, "noise_window", "noise_window: clean comparators, integration window",
             WINDOW)
    waves = read_wrdata(env["dir"] / "model" / "noise_window.dat", WINDOW_NAMES)

    held = {}
    for name in CELLS:
        window, drains, tail = window_state(waves["time"], waves["ck"], waves[f"pa_{name}"],
                                            waves[f"dip_{name}"], waves[f"din_{name}"],
                                            waves[f"ct_{name}"], supply)
        held[f"mid_{name}"] = f"{drains:.6f}"
        held[f"ct_{name}"] = f"{tail:.6f}"
        held[f"top_{name}"] = f"{1 / (2 * window):.6e}"

    run_deck(env, "noise_held", "noise_held: clean preamplifiers held mid-window",
             HELD.format(points=POINTS_PER_DECADE, low=f"{LOW_FREQUENCY:.0f}", **held))
    result = {}
    for name in CELLS:
        spectrum = read_wrdata(env["dir"] / "model" / f"noise_{name}.dat", ["output", "input"])
        result[f"noise_{name}"] = input_referred(spectrum["time"], spectrum["output"], spectrum["input"])
    return result
