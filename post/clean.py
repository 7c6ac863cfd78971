"""Clean reference band: the differential clean reference at the end of every amplify phase."""
import numpy as np

from post.waves import MeasurementError, crossings, nonoverlap, run_post, sample

SETTLING_CYCLES = 50
MEASURED_CYCLES = 200
SETPOINT_V = 0.95 - 0.25
COLUMNS = ["phi2e", "vrefp_c", "vrefm_c", "phi1", "phi2", "ivdd", "vdd"]


def clean_samples(waves, settling=SETTLING_CYCLES, measured=MEASURED_CYCLES):
    """Differential clean reference at each falling PHI2E, after the settling cycles."""
    level = 0.5 * float(np.median(waves["vdd"]))
    instants = crossings(waves["time"], waves["phi2e"], level, "fall")
    if instants.size < settling + measured:
        raise MeasurementError(f"only {instants.size} amplify phases, {settling + measured} needed")
    instants = instants[settling:settling + measured]
    values = sample(waves["time"], waves["vrefp_c"] - waves["vrefm_c"], instants)
    return instants, values


def supply_power(waves, start, stop):
    """Mean power drawn from the VDD source between two instants, in watts."""
    time = waves["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("no supply samples in the measured window")
    energy = np.trapezoid(-waves["ivdd"][inside] * waves["vdd"][inside], time[inside])
    return energy / (time[inside][-1] - time[inside][0])


def measure(waves):
    instants, values = clean_samples(waves)
    period = float(np.median(np.diff(instants)))
    level = 0.5 * float(np.median(waves["vdd"]))
    return {
        "band_mv": (values.max() - values.min()) * 1e3,
        "mean_error_mv": (values.mean() - SETPOINT_V) * 1e3,
        "power_uw": supply_power(waves, instants[0] - period, instants[-1]) * 1e6,
        "nonoverlap_ps": nonoverlap(waves["time"], waves["phi1"], waves["phi2"], level) * 1e12,
    }


if __name__ == "__main__":
    run_post("clean", COLUMNS, measure)
