"""Dark start: where the clean rails end up when the MDAC draws nothing."""
import numpy as np

from post.waves import phases_after_release, run_post, sample

TAIL_SAMPLES = 20
SETPOINT_P = 0.95
SETPOINT_M = 0.25
COLUMNS = ["phi2e", "vrefp_c", "vrefm_c", "pd", "vdd"]


def measure(waves, tail=TAIL_SAMPLES):
    _, _, instants = phases_after_release(waves, 2 * tail)
    last = instants[-tail:]
    p = sample(waves["time"], waves["vrefp_c"], last)
    m = sample(waves["time"], waves["vrefm_c"], last)
    return {
        "p_error_mv": (p.mean() - SETPOINT_P) * 1e3,
        "m_error_mv": (m.mean() - SETPOINT_M) * 1e3,
    }


if __name__ == "__main__":
    run_post("dark", COLUMNS, measure)
