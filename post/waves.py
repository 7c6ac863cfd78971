"""Reading ngspice wrdata files and picking samples at clock edges."""
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_table(path, columns):
    """The numbers of a wrdata file, which must have the given count of columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from error
    if table.shape[1] != columns:
        raise MeasurementError(f"{path} has {table.shape[1]} columns, expected {columns}")
    return table


def read_wrdata(path, names):
    """Columns of a wrdata file, which repeats the time before every vector."""
    table = read_table(path, 2 * len(names))
    if table.shape[0] < 2:
        raise MeasurementError(f"{path} holds no waveform")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path} has time running backwards")
    waves = {"time": time}
    for k, name in enumerate(names):
        waves[name] = table[:, 2 * k + 1]
    return waves


def crossings(time, wave, level, edge):
    """Interpolated times at which wave crosses level, edge 'rise' or 'fall'."""
    above = wave > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(edge)
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, wave, instants):
    return np.interp(instants, time, wave)


def phases_after_release(waves, minimum):
    """Logic level, the one fall of PD, and the falling PHI2E edges after it (at least minimum)."""
    level = 0.5 * float(np.median(waves["vdd"]))
    releases = crossings(waves["time"], waves["pd"], level, "fall")
    if releases.size != 1:
        raise MeasurementError(f"PD falls {releases.size} times, expected once")
    instants = crossings(waves["time"], waves["phi2e"], level, "fall")
    instants = instants[instants > releases[0]]
    if instants.size < minimum:
        raise MeasurementError(f"only {instants.size} amplify phases after PD")
    return level, releases[0], instants


def nonoverlap(time, phi1, phi2, level):
    """Shortest gap between one phase falling and the other rising, in seconds."""
    gaps = []
    for first, second in ((phi1, phi2), (phi2, phi1)):
        falls = crossings(time, first, level, "fall")
        rises = crossings(time, second, level, "rise")
        for t in falls:
            later = rises[rises > t]
            if later.size:
                gaps.append(later[0] - t)
    if not gaps:
        raise MeasurementError("no phase edges found")
    return min(gaps)


def emit(name, value):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def run_post(bench, columns, measure):
    """Reads BENCH.dat from the run folder, prints each figure, and exits 1 on a bad record."""
    try:
        waves = read_wrdata(run_dir() / f"{bench}.dat", columns)
        for name, value in measure(waves).items():
            emit(name, value)
    except MeasurementError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
