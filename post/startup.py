"""Start-up time: cycles from the release of PD until the clean reference stays in its band."""
import numpy as np

from post.waves import MeasurementError, phases_after_release, run_post, sample

PERIOD_S = 20e-9
BAND_V = 1.5e-3
TAIL_SAMPLES = 20
FIRING_CYCLES = 40
COLUMNS = ["phi2e", "vrefp_c", "vrefm_c", "pd", "vdd", "upp", "dnp", "upm", "dnm"]


def settle_cycle(cycles, values, band=BAND_V, tail=TAIL_SAMPLES):
    """First cycle after which every value stays within band around the mean of the last tail values.

    Returns None when even the last value is outside, which a caller reports as a failure.
    """
    centre = float(np.mean(values[-tail:]))
    outside = np.nonzero(np.abs(values - centre) > band / 2)[0]
    if outside.size == 0:
        return cycles[0], centre
    last = outside[-1]
    if last + 1 >= len(values) - tail:
        return None, centre
    return cycles[last + 1], centre


def first_firing(start, decisions, window=FIRING_CYCLES):
    """First index from start on whose next window samples hold every decision at least once.

    decisions is a list of boolean arrays (up and down of each clean loop), one entry a cycle.
    A slow ramp that never turns either loop round never qualifies, so it returns None.
    """
    length = len(decisions[0])
    for index in range(start, length - window + 1):
        if all(np.any(kind[index:index + window]) for kind in decisions):
            return index
    return None


def measure(waves, period=PERIOD_S):
    level, release, instants = phases_after_release(waves, 2 * TAIL_SAMPLES)
    cycles = np.ceil((instants - release) / period).astype(int)
    values = sample(waves["time"], waves["vrefp_c"] - waves["vrefm_c"], instants)
    cycle, centre = settle_cycle(cycles, values)
    if cycle is None:
        raise MeasurementError("the clean reference is still outside its band at the end of the record")
    decisions = [sample(waves["time"], waves[name], instants) > level
                 for name in ("upp", "dnp", "upm", "dnm")]
    start = int(np.nonzero(cycles == cycle)[0][0])
    fired = first_firing(start, decisions)
    if fired is None:
        raise MeasurementError(f"the clean loops do not fire both ways within {FIRING_CYCLES} "
                               f"cycles of any point after cycle {cycle}")
    tail = values[-TAIL_SAMPLES:]
    before = values[-2 * TAIL_SAMPLES:-TAIL_SAMPLES]
    return {
        "cycles": float(cycles[fired]),
        "band_cycles": float(cycle),
        "final_mv": centre * 1e3,
        "drift_mv": (tail.mean() - before.mean()) * 1e3,
    }


if __name__ == "__main__":
    run_post("startup", COLUMNS, measure)
