"""VCM with an idle input: its mean error, and the packets that its loop fires each way."""
import numpy as np

from post.dirty import time_average
from post.waves import MeasurementError, crossings, phases_after_release, run_post

SETTLING_PHASES = 10
MEASURED_PHASES = 30
SETPOINT = 0.6
COLUMNS = ["phi2e", "vcm", "pd", "vdd", "up", "down"]


def packets(time, gate, level, start, stop):
    """Transfer pulses of a source inside the window, counted by their rising edges."""
    edges = crossings(time, gate, level, "rise")
    return float(np.count_nonzero((edges > start) & (edges < stop)))


def measure(waves, settling=SETTLING_PHASES, measured=MEASURED_PHASES):
    level, _, instants = phases_after_release(waves, settling + measured + 1)
    start, stop = instants[settling], instants[settling + measured]
    time = waves["time"]
    return {
        "vcm_error_mv": (time_average(time, waves["vcm"], start, stop) - SETPOINT) * 1e3,
        "vcm_up_packets": packets(time, waves["up"], level, start, stop),
        "vcm_down_packets": packets(time, waves["down"], level, start, stop),
    }


if __name__ == "__main__":
    run_post("idle", COLUMNS, measure)
