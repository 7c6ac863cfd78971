"""The model's command benches: python3 -m model.bench band | check.

band: the block simulations, then the loops over the clean bench's codes (noiseless band, band
with comparator noise), the band against decimation, and the SNDR of a 10-bit pipeline on the
modelled references against ideal ones.
check: the same block simulations, a short transistor record of the whole circuit, and the
noiseless model run from that record's state over the same cycles and codes.
"""
import json
import os
import sys
from pathlib import Path

import numpy as np

from model import loops, pipeline
from model.spice import ROOT, BlockError, environment, gen_codes, read_wrdata, run_deck

# The clean bench's first PHI2E falls in cycle 5 (121 ns); its band covers 200 phases after 50.
FIRST_PHASE_CYCLE = 5
SETTLING = 50
MEASURED = 200
CODE_CYCLES = 340

# comparator noise in the band and SNDR runs; a fixed seed, so every run draws the same noise
NOISE_SEED = 20261221

SPECTRUM_POINTS = 4096
SPECTRUM_BINS = 2047  # just under Nyquist, odd so the record is coherent
SPECTRUM_AMPLITUDE_DBFS = -1.0
# Near full scale the MDAC pushes charge into VREFP_D, which has no down source (doc/design_notes.rst)
NEAR_FULL_SCALE_DBFS = -0.5
DECIMATIONS = range(1, 17)

# At ss_cold the start-up shorts still tie VREFM_C to its dirty rail 16 phases in, and the model
# leaves the shorts out, so the check's window opens after 25 phases.
CHECK_SETTLING = 25
CHECK_MEASURED = 60

BLOCKS = ("reservoirs", "packets", "draw", "comparators", "noise")


# The block simulations run side by side, one ngspice thread each.
SIDE_BY_SIDE = 3


def measure_block(env, name):
    """One block's parameters, its ngspice runs counted under its name."""
    from model import spice
    spice.charge_to(name)
    module = __import__(f"model.{name}", fromlist=["measure"])
    return module.measure(env)


def check_packets(result):
    """The loops refuse a packet source that does not repeat; find out before the loops run."""
    for table in result.values():
        if isinstance(table, dict):
            loops.Packet(table)
    return result


def block_parameters(env, blocks=BLOCKS):
    """Runs each block simulation once and gathers its parameters.

    The reservoirs are read first. The simulations then run side by side, the packets first in
    line, and the first block that fails, or a packet source that the loops would refuse, stops
    the others at once.
    """
    from concurrent.futures import ThreadPoolExecutor, as_completed
    from model import spice
    spice.resume()
    parameters = {}
    if "reservoirs" in blocks:
        parameters["reservoirs"] = measure_block(env, "reservoirs")
    rest = [name for name in blocks if name != "reservoirs"]
    rest.sort(key=lambda name: name != "packets")
    failure = None
    workers = max(1, min(SIDE_BY_SIDE, len(rest) or 1, os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        running = {pool.submit(measure_block, env, name): name for name in rest}
        for done in as_completed(running):
            name = running[done]
            try:
                parameters[name] = done.result()
                if name == "packets":
                    check_packets(parameters[name])
            except (BlockError, loops.ModelError) as error:
                if failure is None:
                    failure = error
                    spice.stop_all()
    if failure is not None:
        raise failure
    used = spice.cpu_seconds()
    parameters["cpu_s"] = {name: used.get(name, 0.0) for name in blocks}
    return parameters


def clean_codes(cycles=CODE_CYCLES):
    levels = np.array(gen_codes.random_levels(cycles))
    codes = np.array([gen_codes.stage_code(level) for level in levels])
    return levels, codes


def band_figures(parameters):
    levels, codes = clean_codes()
    first = FIRST_PHASE_CYCLE + SETTLING
    quiet = loops.simulate(parameters, levels, codes)
    noisy = loops.simulate(parameters, levels, codes, rng=np.random.default_rng(NOISE_SEED))
    values = quiet["vcp"][first:first + MEASURED] - quiet["vcm"][first:first + MEASURED]
    figures = {
        "band_mv": loops.band_mv(quiet, first, MEASURED),
        "band_noise_mv": loops.band_mv(noisy, first, MEASURED),
        "mean_error_mv": (values.mean() - pipeline.FULL_SCALE) * 1e3,
    }
    for n in DECIMATIONS:
        decimated = loops.simulate(parameters, levels, codes, decimation=n)
        figures[f"band_n{n}_mv"] = loops.band_mv(decimated, first, MEASURED)
    return figures


def sndr_figures(parameters, dbfs=SPECTRUM_AMPLITUDE_DBFS):
    """SNDR of the pipeline on the modelled references (with noise) and on ideal ones."""
    amplitude = pipeline.FULL_SCALE * 10 ** (dbfs / 20)
    lead = SETTLING
    total = lead + SPECTRUM_POINTS
    vin = pipeline.coherent_sine(SPECTRUM_POINTS, SPECTRUM_BINS, amplitude)
    vin = np.concatenate([vin[-lead:], vin])
    codes = pipeline.stage_codes(vin)
    out = loops.simulate(parameters, vin, codes, rng=np.random.default_rng(NOISE_SEED))
    references = (out["vcp"] - out["vcm"])[lead:total]
    vin, codes = vin[lead:], codes[lead:]
    regulated = pipeline.sndr_db(pipeline.convert(vin, codes, references), SPECTRUM_BINS)
    ideal = pipeline.sndr_db(
        pipeline.convert(vin, codes, np.full(SPECTRUM_POINTS, pipeline.FULL_SCALE)), SPECTRUM_BINS)
    return {"sndr_db": regulated, "sndr_ideal_db": ideal, "sndr_loss_db": ideal - regulated,
            "reference_rms_uv": float(np.std(references)) * 1e6}, references


# transistor record for the check

CHECK_COLUMNS = ["phi2e", "vrefp_c", "vrefm_c", "vrefp_d", "vrefm_d", "vcm", "vdd"]


def check_deck(env, cycles):
    """The clean bench's circuit and stimulus, cut to its first cycles, xtrtol 7."""
    folder = Path(env["dir"]) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    top = (ROOT / "cells" / "nenreg.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "nenreg.spice").write_text(top)
    stop_ns = 20 * (FIRST_PHASE_CYCLE + cycles) + 20
    body = f"""
VPD pd_s 0 pwl(0 {{vdd}} 25n {{vdd}} 25.1n 0)
VDEC dec3_s 0 0
VDEC2 dec2_s 0 0
VDEC1 dec1_s 0 0
VDEC0 dec0_s 0 0

.control
set num_threads=1
set xtrtol=7
save vdd phi2e vrefp_c vrefm_c vrefp_d vrefm_d vcm
tran 0.1n {stop_ns}n 0 1n uic
wrdata check.dat {' '.join(f'v({name})' for name in CHECK_COLUMNS)}
.endc
"""
    includes = [folder / "nenreg.spice", "cells/mdac.spice", "benches/harness.spice",
                "tests/cases/codes_random.spice", "benches/preset.spice"]
    run_deck(env, "check", "nenreg model check: clean bench circuit, warm start, pseudo-random codes",
             body, includes)
    return folder / "check.dat"


def record_cycles(waves, settling=CHECK_SETTLING, measured=CHECK_MEASURED):
    """Code index and rail voltages at each measured PHI2E fall of a transistor record."""
    from post.waves import crossings, sample
    level = 0.5 * float(np.median(waves["vdd"]))
    instants = crossings(waves["time"], waves["phi2e"], level, "fall")
    if instants.size < settling + measured:
        raise BlockError(f"only {instants.size} amplify phases in the record, "
                         f"{settling + measured} needed")
    instants = instants[settling:settling + measured]
    cycles = np.floor((instants * 1e9 - gen_codes.FIRST_EDGE_NS) / gen_codes.PERIOD_NS).astype(int)
    if np.any(np.diff(cycles) != 1):
        raise BlockError("the amplify phases of the record are not one a cycle")
    rails = {key: sample(waves["time"], waves[column], instants) for key, column in
             (("vcp", "vrefp_c"), ("vcm", "vrefm_c"), ("vdp", "vrefp_d"), ("vdm", "vrefm_d"),
              ("vvcm", "vcm"))}
    return cycles, rails


def check_figures(parameters, waves):
    cycles, rails = record_cycles(waves)
    levels, codes = clean_codes()
    if cycles[-1] >= len(codes):
        raise BlockError("the record runs past the codes")
    start = {key: values[0] for key, values in rails.items()}
    out = loops.simulate(parameters, levels[cycles], codes[cycles], start=start)
    model_band = loops.band_mv(out, 0, len(cycles))
    transistor_band = float(np.ptp(rails["vcp"] - rails["vcm"])) * 1e3
    if transistor_band <= 0:
        raise BlockError("the transistor record's band is zero")
    model_mean = float(np.mean(out["vcp"] - out["vcm"]))
    transistor_mean = float(np.mean(rails["vcp"] - rails["vcm"]))
    return {
        "band_error_pct": abs(model_band - transistor_band) / transistor_band * 100,
        "band_model_mv": model_band,
        "band_transistor_mv": transistor_band,
        "mean_model_mv": (model_mean - pipeline.FULL_SCALE) * 1e3,
        "mean_transistor_mv": (transistor_mean - pipeline.FULL_SCALE) * 1e3,
        "first_cycle": float(cycles[0]),
    }


def block_lines(name, result):
    """One block's parameters worth a line each, in the units of their names."""
    from model import draw, packets
    if name == "reservoirs":
        return {f"{key}_pf": value * 1e12 for key, value in result.items()}
    if name == "packets":
        lines = {f"{key}_fc": result[key] * 1e15 for key in packets.SCALARS}
        lines.update({f"{key}_fc": result[key] * 1e15 for key in packets.CORE_SCALARS
                      if key in result})
        lines.update({f"spread_{key}_fc": max(table["spread"]) * 1e15
                      for key, table in result.items() if isinstance(table, dict)})
        return lines
    if name == "draw":
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in draw.report(result)}
    if name == "comparators":
        return {f"{key}_mv": value * 1e3 + 0.0 for key, value in result.items()}
    if name == "noise":
        return {f"{key}_uv": value * 1e6 for key, value in result.items()}
    raise BlockError(f"no block {name}")


def printable(parameters):
    lines = {}
    for block in BLOCKS:
        lines.update(block_lines(block, parameters[block]))
    for key, value in parameters["cpu_s"].items():
        lines[f"cpu_{key}_s"] = value
    return lines


def block_main(name, core=False):
    """One block alone, while designing: python3 -m model.bench block NAME [--core]."""
    try:
        env = environment()
        module = __import__(f"model.{name}", fromlist=["measure"])
        result = module.measure(env, core=True) if core else module.measure(env)
        lines = block_lines(name, result)
    except (BlockError, ImportError) as error:
        print(f"model {name}: {error}", file=sys.stderr)
        return 1
    for key, value in lines.items():
        print(f"{key} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) >= 3 and argv[1] == "block":
        sys.exit(block_main(argv[2], core="--core" in argv[3:]))
    if len(argv) != 2 or argv[1] not in ("band", "check"):
        sys.exit("usage: python3 -m model.bench band|check|block NAME [--core]")
    try:
        env = environment()
        parameters = block_parameters(env)
        folder = Path(env["dir"]) / "model"
        (folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
        if argv[1] == "band":
            figures = band_figures(parameters)
            spectrum, references = sndr_figures(parameters)
            figures.update(spectrum)
            figures["sndr_loss_half_db"] = sndr_figures(parameters, NEAR_FULL_SCALE_DBFS)[0][
                "sndr_loss_db"]
            np.savetxt(folder / "references.txt", references)
        else:
            waves = read_wrdata(check_deck(env, CHECK_SETTLING + CHECK_MEASURED + 2), CHECK_COLUMNS)
            figures = check_figures(parameters, waves)
    except (BlockError, loops.ModelError, pipeline.SpectrumError) as error:
        sys.exit(f"model: {error}")
    (folder / "figures.json").write_text(json.dumps(figures, indent=1))
    for name, value in printable(parameters).items():
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
