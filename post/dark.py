"""Dark start: where the clean rails end up when the MDAC draws nothing."""
import numpy as np

from post.waves import MeasurementError, crossings, run_post, sample

TAIL_SAMPLES = 20
SETPOINT_P = 0.95
SETPOINT_M = 0.25
COLUMNS = ["phi2e", "vrefp_c", "vrefm_c", "pd", "vdd"]


def measure(waves, tail=TAIL_SAMPLES):
    level = 0.5 * float(np.median(waves["vdd"]))
    releases = crossings(waves["time"], waves["pd"], level, "fall")
    if releases.size != 1:
        raise MeasurementError(f"PD falls {releases.size} times, expected once")
    instants = crossings(waves["time"], waves["phi2e"], level, "fall")
    instants = instants[instants > releases[0]]
    if instants.size < 2 * tail:
        raise MeasurementError(f"only {instants.size} amplify phases after PD")
    last = instants[-tail:]
    p = sample(waves["time"], waves["vrefp_c"], last)
    m = sample(waves["time"], waves["vrefm_c"], last)
    return {
        "p_error_mv": (p.mean() - SETPOINT_P) * 1e3,
        "m_error_mv": (m.mean() - SETPOINT_M) * 1e3,
    }


if __name__ == "__main__":
    run_post("dark", COLUMNS, measure)
