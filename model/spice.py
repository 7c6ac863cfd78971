"""Block simulations for the model: decks written here, run by ngspice on the sign-off netlists."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STOPS = ("timestep too small", "time step too small", "simulation(s) aborted", "doanalyses:")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class BlockError(RuntimeError):
    """A block simulation that did not run or gave nothing to read."""


def environment():
    """The corner, sample and netlists that signoff hands to a command bench."""
    names = ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP")
    missing = [name for name in names if not os.environ.get("SIGNOFF_" + name)]
    if missing:
        raise BlockError("not run by signoff: no " + ", ".join("SIGNOFF_" + n for n in missing))
    env = {name.lower(): os.environ["SIGNOFF_" + name] for name in names}
    env["vdd"] = float(env["vdd"])
    env["temp"] = float(env["temp"])
    env["vdda"] = float(os.environ.get("SIGNOFF_VDDA") or env["vdd"])
    env["seed"] = os.environ.get("SIGNOFF_SEED", "")
    env["dir"] = Path(env["dir"])
    for key in ("header", "netlist"):
        if not Path(env[key]).is_file():
            raise BlockError(f"{env[key]} is missing")
    return env


def spiceinit(folder):
    """ngspice reads .spiceinit from its working folder, before the deck: the kit's OSDI models."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise BlockError(f"{osdi / name} is missing")
        lines.append(f"osdi {osdi / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(env, name, title, body, includes=()):
    """Writes NAME.sp in the run folder with the sign-off header and netlist, runs it, returns its log.

    The deck's control section must end with its own wrdata or echo lines; a stop, an error or a
    missing output raises BlockError, so a failed block never becomes a figure.
    """
    folder = Path(env["dir"]) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    # The netlist holds only the standard cells of the listed blocks; the levels above (the MDAC's
    # buffers, the sequencer's) take theirs from the kit, whose repeats ngspice ignores.
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    if not stdcells.is_file():
        raise BlockError(f"{stdcells} is missing")
    lines = [title, f".include {env['header']}", f".include {env['netlist']}",
             f".include {stdcells}"]
    lines += [f".include {ROOT / path}" for path in includes]
    lines += [body.strip(), ".end", ""]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    lowered = text.lower()
    for stop in STOPS:
        if stop in lowered:
            raise BlockError(f"{deck}: stopped ({stop}), see {log}")
    if status != 0:
        raise BlockError(f"{deck}: ngspice exited with {status}, see {log}")
    return text


def figures(text):
    """The 'name = number' lines of a log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_wrdata(path, names):
    """Columns of a wrdata file; any fault in it is a BlockError."""
    from post.waves import MeasurementError, read_wrdata as read
    try:
        return read(path, names)
    except MeasurementError as error:
        raise BlockError(str(error)) from error
