"""Phase margins of the OTA's differential and common-mode loops from Middlebrook's double injection."""
import sys
from pathlib import Path

import numpy as np

from post.waves import MeasurementError, emit, read_table, run_dir

PLATES = ["vcm", "dirty", "clean"]
LOOPS = ["ota", "cmfb"]
OP_COLUMNS = ["vdd", "bpp", "bpn", "vcm", "vrefp", "vrefm", "gate_dirty", "gate_clean"]
PLATE_TOLERANCE = 0.01


def read_injections(path):
    """Frequency, and the voltage and current injection ratios Tv and Ti of one loop."""
    table = read_table(path, 6)
    frequency = table[:, 0]
    if table.shape[0] < 2 or np.any(np.diff(frequency) <= 0) or np.any(table[:, 3] != frequency):
        raise MeasurementError(f"{path} holds no single rising frequency sweep")
    return frequency, table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5]


def loop_gain(tv, ti):
    """The loop gain T from Tv = -vy/vx and Ti = iy/ix (Middlebrook, 1975)."""
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequency, gain):
    """DC gain in dB, and the lowest phase margin in degrees with its unity-gain frequency."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"the loop feeds back positively at {frequency[0]:.3g} Hz")
    level = 20 * np.log10(np.abs(gain))
    falls = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if falls.size == 0:
        raise MeasurementError("the loop gain never falls through 0 dB")
    found = []
    for k in falls:
        share = level[k] / (level[k] - level[k + 1])
        unity = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
        found.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), unity))
    margin, unity = min(found)
    return level[0], margin, unity


def check_plates(name, values):
    """The op point of a plate state: both plates on the intended rails through the intended switches."""
    op = dict(zip(OP_COLUMNS, values))
    high = op["vdd"] / 2
    targets = {"vcm": (op["vcm"], op["vcm"]), "dirty": (op["vrefp"], op["vrefm"]),
               "clean": (op["vrefp"], op["vrefm"])}[name]
    if abs(op["bpp"] - targets[0]) > PLATE_TOLERANCE or abs(op["bpn"] - targets[1]) > PLATE_TOLERANCE:
        raise MeasurementError(f"plates {name}: BPP {op['bpp']:.3f} V and BPN {op['bpn']:.3f} V are off their rails")
    dirty_on, clean_on = op["gate_dirty"] < high, op["gate_clean"] < high
    if (dirty_on, clean_on) != {"vcm": (False, False), "dirty": (True, False), "clean": (False, True)}[name]:
        raise MeasurementError(f"plates {name}: crossover switches in the wrong state")


def measure(folder):
    figures = {}
    for name in PLATES:
        op = read_table(Path(folder) / f"stability_{name}_op.dat", 2 * len(OP_COLUMNS))
        check_plates(name, op[0, 1::2])
        for loop in LOOPS:
            frequency, tv, ti = read_injections(Path(folder) / f"stability_{name}_{loop}.dat")
            dc_gain, margin, unity = margins(frequency, loop_gain(tv, ti))
            figures[f"{loop}_pm_{name}_deg"] = margin
            figures[f"{loop}_ugf_{name}_mhz"] = unity / 1e6
            figures[f"{loop}_dc_gain_{name}_db"] = dc_gain
    for loop in LOOPS:
        figures[f"{loop}_pm_deg"] = min(figures[f"{loop}_pm_{name}_deg"] for name in PLATES)
    return figures


if __name__ == "__main__":
    try:
        for name, value in measure(run_dir()).items():
            emit(name, value)
    except MeasurementError as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
