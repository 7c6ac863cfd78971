"""Block simulations for the model: decks written here, run by ngspice on the sign-off netlists."""
import importlib.util
import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STOPS = ("timestep too small", "time step too small", "simulation(s) aborted", "doanalyses:")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def _load_gen_codes():
    """tests/cases/gen_codes.py, which writes the clean bench's codes: the model reads the same ones."""
    path = ROOT / "tests" / "cases" / "gen_codes.py"
    spec = importlib.util.spec_from_file_location("gen_codes", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


gen_codes = _load_gen_codes()


class BlockError(RuntimeError):
    """A block simulation that did not run or gave nothing to read."""


# CPU seconds of the finished ngspice runs, by the block that the calling thread works for
_CPU_S = {}
_CPU_LOCK = threading.Lock()
_WORKING_FOR = threading.local()


def charge_to(block):
    """Counts the ngspice runs of this thread under block from now on."""
    _WORKING_FOR.block = block


def cpu_seconds():
    with _CPU_LOCK:
        return dict(_CPU_S)


# ngspice runs of this process, so that a failed block can stop the others at once
_RUNNING = set()
_STOPPED = threading.Event()


def stop_all():
    """Ends every ngspice run of this process, and refuses new ones until resume()."""
    _STOPPED.set()
    with _CPU_LOCK:
        running = list(_RUNNING)
    for process in running:
        process.terminate()


def resume():
    _STOPPED.clear()


def stopped():
    return _STOPPED.is_set()


def _count(usage):
    block = getattr(_WORKING_FOR, "block", "other")
    with _CPU_LOCK:
        _CPU_S[block] = _CPU_S.get(block, 0.0) + usage.ru_utime + usage.ru_stime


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
    # Block simulations run side by side in one folder, so the file is replaced whole and only
    # when it changes: an ngspice starting meanwhile never reads it half written.
    text = "\n".join(lines) + "\n"
    path = Path(folder) / ".spiceinit"
    if path.is_file() and path.read_text() == text:
        return
    part = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    part.write_text(text)
    os.replace(part, path)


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
    if _STOPPED.is_set():
        raise BlockError(f"{deck}: not run, another block simulation failed")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT)
        with _CPU_LOCK:
            _RUNNING.add(process)
        if _STOPPED.is_set():
            process.terminate()
        _, waited, usage = os.wait4(process.pid, 0)
        status = process.returncode = os.waitstatus_to_exitcode(waited)
        with _CPU_LOCK:
            _RUNNING.discard(process)
    _count(usage)
    if _STOPPED.is_set():
        raise BlockError(f"{deck}: stopped, another block simulation failed")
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
