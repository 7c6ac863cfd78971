"""Datasheet plots from the model bench's runs: python3 -m model.plots RUNS DOC

Reads RUNS/spec/model/CORNER/model/figures.json and references.txt, as `make model-plots`
leaves them, and writes DOC/model_band_decimation.png and DOC/model_spectrum.png.
"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import bench, pipeline  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def run_folder(runs, corner):
    folder = Path(runs) / "spec" / "model" / corner / "model"
    if not (folder / "figures.json").is_file():
        sys.exit(f"plots: {folder}/figures.json is missing")
    return folder


def band_against_decimation(runs, out):
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        figures = json.loads((run_folder(runs, corner) / "figures.json").read_text())
        bands = [figures[f"band_n{n}_mv"] for n in bench.DECIMATIONS]
        ax.plot(list(bench.DECIMATIONS), bands, marker="o", markersize=3, label=corner)
    ax.axhline(1.5, color="grey", linestyle="--", linewidth=0.8)
    ax.set_xlabel("decimation N")
    ax.set_ylabel("clean band (mV)")
    ax.set_title("Model, noiseless, 200 cycles of the clean bench's codes", fontsize=9)
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(Path(out) / "model_band_decimation.png")


def spectrum(runs, out, corner="tt"):
    references = np.loadtxt(run_folder(runs, corner) / "references.txt")
    amplitude = pipeline.FULL_SCALE * 10 ** (bench.SPECTRUM_AMPLITUDE_DBFS / 20)
    vin = pipeline.coherent_sine(bench.SPECTRUM_POINTS, bench.SPECTRUM_BINS, amplitude)
    output = pipeline.convert(vin, pipeline.stage_codes(vin), references)
    power = np.abs(np.fft.rfft(output * np.hanning(output.size))) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-30)
    frequency = np.arange(power.size) / bench.SPECTRUM_POINTS * 50
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.plot(frequency, power_db, linewidth=0.5)
    ax.set_xlabel("frequency (MHz), 50 MS/s")
    ax.set_ylabel("dBFS")
    ax.set_ylim(-140, 5)
    ax.set_title(f"Model at {corner}, {bench.SPECTRUM_POINTS} points, Hann window", fontsize=9)
    ax.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(Path(out) / "model_spectrum.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.splitlines()[0])
    band_against_decimation(sys.argv[1], sys.argv[2])
    spectrum(sys.argv[1], sys.argv[2])
