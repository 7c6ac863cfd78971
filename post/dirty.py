"""Mean error of the dirty references under the full-scale alternating code."""
import numpy as np

from post.waves import MeasurementError, crossings, run_post

SETTLING_CYCLES = 6
MEASURED_CYCLES = 20
SETPOINT_P = 0.95
SETPOINT_M = 0.25
COLUMNS = ["phi2e", "vrefp_d", "vrefm_d", "vdd"]


def time_average(time, wave, start, stop):
    inside = (time > start) & (time < stop)
    points_t = np.concatenate(([start], time[inside], [stop]))
    points_v = np.interp(points_t, time, wave)
    return np.trapezoid(points_v, points_t) / (stop - start)


def measure(waves, settling=SETTLING_CYCLES, measured=MEASURED_CYCLES):
    level = 0.5 * float(np.median(waves["vdd"]))
    edges = crossings(waves["time"], waves["phi2e"], level, "fall")
    if edges.size < settling + measured + 1:
        raise MeasurementError(f"only {edges.size} amplify phases, {settling + measured + 1} needed")
    start, stop = edges[settling], edges[settling + measured]
    time = waves["time"]
    return {
        "p_mean_error_mv": (time_average(time, waves["vrefp_d"], start, stop) - SETPOINT_P) * 1e3,
        "m_mean_error_mv": (time_average(time, waves["vrefm_d"], start, stop) - SETPOINT_M) * 1e3,
    }


if __name__ == "__main__":
    run_post("dirty", COLUMNS, measure)
