"""Charge packets of every source against its rail voltage, at the run's corner and sample."""

import numpy as np

from model.reservoirs import read_text, spice_value, split_instance, statements, subckt_body
from model.spice import ROOT, BlockError, read_wrdata, run_deck

PERIOD = 20e-9
CLOCK_DELAY = 1e-9
# Every window runs from 2.5 ns after CLK falls to the same point of the next cycle. PKD and PKC
# have closed by then and CKD has not risen, so each window holds one whole packet of every source.
START = 13.5e-9
RAMP = 0.2e-9

# rail offset and request of each segment
OFFSETS = (-1, 0, 1, 1, 0, -1)
DIRECTIONS = ("up", "up", "up", "dn", "dn", "dn")
PACKETS = 2
# Each packet's charge is counted on an ideal capacitor, 1 fC to 1 mV.
COUNTER = 1e-12

# Clean decisions reach qsrc_bidir this long after CLK rises: CKC plus the comparator's own
# delay at tt (phasegen bench, 0.84 ns to phi1 and 1.66 and 2.04 ns to the decisions).
DECISION_P = 2.5e-9
DECISION_M = 2.9e-9

# setpoint, step and directions of each rail
CELLS = {
    "clean_p": (0.95, 5e-3, ("up", "dn")),
    "clean_m": (0.25, 5e-3, ("up", "dn")),
    "dirty_p": (0.95, 20e-3, ("up",)),
    "dirty_m": (0.25, 20e-3, ("dn",)),
    "vcm": (0.6, 20e-3, ("up", "dn")),
}
CORE = {
    "core_p": (0.95, 5e-3, ("up", "dn")),
    "core_m": (0.25, 5e-3, ("up", "dn")),
}
# the core's setpoints sit this far from its rails, on the side that asks for the direction
CORE_SETPOINT = 10e-3

SCALARS = {
    "q_up_cp": ("clean_p_up", 0.95), "q_dn_cp": ("clean_p_dn", 0.95),
    "q_up_cm": ("clean_m_up", 0.25), "q_dn_cm": ("clean_m_dn", 0.25),
    "q_up_dp": ("dirty_p_up", 0.95), "q_dn_dm": ("dirty_m_dn", 0.25),
    "q_up_vcm": ("vcm_up", 0.6), "q_dn_vcm": ("vcm_dn", 0.6),
}
CORE_SCALARS = {
    "q_up_cp_core": ("core_p_up", 0.95), "q_dn_cp_core": ("core_p_dn", 0.95),
    "q_up_cm_core": ("core_m_up", 0.25), "q_dn_cm_core": ("core_m_dn", 0.25),
}
DECISIONS = ("belowp", "abovep", "belowm", "abovem")


def bidir_sizes(core_text, bidir_text):
    """c_up and c_dn of XSRCP and XSRCM, each from its instance line or the cell's default."""
    header = [line for line in statements(bidir_text)
              if line.lower().startswith(".subckt qsrc_bidir")]
    if not header:
        raise BlockError("no .subckt qsrc_bidir line")
    defaults = split_instance(header[0])[1]
    core = subckt_body(core_text, "nenreg_core")
    sizes = {}
    for rail, instance in (("p", "xsrcp"), ("m", "xsrcm")):
        lines = [line for line in core if line.split()[0].lower() == instance]
        if len(lines) != 1:
            raise BlockError(f"{instance.upper()} appears {len(lines)} times in nenreg_core")
        params = split_instance(lines[0])[1]
        for key in ("c_up", "c_dn"):
            text = params.get(key, defaults.get(key))
            if text is None:
                raise BlockError(f"no {key} for {instance.upper()} and no default")
            sizes[f"{key}_c{rail}"] = spice_value(text)
    return sizes


def schedule(skipped, warmup=0):
    """Offset sign, direction and whether it is measured, for every window.

    The record opens with `warmup` windows, and each segment with `skipped` windows that take
    the rail step. Neither is measured.
    """
    rows = [(OFFSETS[0], DIRECTIONS[0], False)] * warmup
    for offset, direction in zip(OFFSETS, DIRECTIONS):
        rows += [(offset, direction, index >= skipped) for index in range(skipped + PACKETS)]
    return rows


def window_edges(count):
    return START + PERIOD * np.arange(count + 1)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def stepped(values, edges, ramp=RAMP):
    """PWL points holding values[k] through window k, each change ramped from the window's start."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            points += [(edges[index], values[index - 1]), (edges[index] + ramp, values[index])]
    return points


def decision_steps(asserted, delay, vdd):
    """A latched clean decision: it changes only in a window whose request differs from the last."""
    points = [(0.0, vdd if asserted[0] else 0.0)]
    for index in range(1, len(asserted)):
        if asserted[index] != asserted[index - 1]:
            change = CLOCK_DELAY + PERIOD * (index + 1) + delay
            old, new = (vdd, 0.0) if asserted[index - 1] else (0.0, vdd)
            points += [(change, old), (change + 0.1e-9, new)]
    return points


def rail_levels(rows, setpoint, step):
    return [setpoint + offset * step for offset, _, _ in rows]


def held_rail(name, levels, edges):
    """A rail held by a source, the charge through a 0 V meter counted on an ideal capacitor.

    The integrator is stepped by the simulator's own method, so every packet is charge-exact
    against the cell's node charges, which a trapezoid over the meter's samples is not.
    """
    return (f"Vrail_{name} rail_{name}_s 0 {pwl(stepped(levels, edges))}\n"
            f"Vmeter_{name} rail_{name}_s rail_{name} 0\n"
            f"Fcount_{name} 0 q_{name} Vmeter_{name} 1\n"
            f"Ccount_{name} q_{name} 0 {COUNTER:g}")


CLOCKS = """
* supplies
VDD vdd 0 {vdd}

* clock through 50 ohm, controls through 100 ohm, running and encoding every cycle
VCLK clk_s 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
RCLK clk_s clk 50
VON on 0 {vdd}
RRUN on run 100
RAMP on amp 100
RENC on enc 100
XPG clk run amp enc phi1 phi1b phi1e phi1eb phi2 phi2b phi2e xo xob ckd pkd ckc pkc vdd 0 phasegen

* phase loads of the phasegen bench
* The MDAC's switch buffers and the crossover bank's gates are replaced by their input gate
* capacitance, about 1.5 fF per um of gate width, which saves a fifth of the run.
CG1 phi1 0 8f
CG2 phi1b 0 17f
CG3 phi1e 0 2.5f
CG4 phi1eb 0 2f
CG5 phi2 0 16f
CG6 phi2b 0 3.6f
CG9 xob 0 11f
CL1 phi1 0 10f
CL2 phi1b 0 10f
CL5 phi2 0 20f
CL6 phi2b 0 10f
CL7 phi2e 0 20f
CL8 xo 0 30f
CL9 xob 0 30f
CL10 ckd 0 20f
CL11 pkd 0 30f
CL13 pkc 0 30f
Cwck ckc 0 4f
"""


def control(names, stop, data, extra=()):
    vectors = [f"v(q_{name})" for name in names] + ["v(pkd)", "v(pkc)"] + list(extra)
    return f"""
.control
set num_threads=1
save {" ".join(vectors)}
* From uic, the first cycle before the first window settles every source; the operating point
* needed source stepping at tt and cost more than that cycle.
tran 1n {stop:.6g} uic
wrdata {data} {" ".join(vectors)}
.endc
"""


def cells_deck(env, sizes, rows):
    vdd = env["vdd"]
    edges = window_edges(len(rows))
    up = [direction == "up" for _, direction, _ in rows]
    down = [not value for value in up]
    levels = {name: rail_levels(rows, *CELLS[name][:2]) for name in CELLS}
    return CLOCKS + f"""
* the clean comparators' clock inputs in the core
CLCK ckc 0 16f

* dirty sources, requests held
RASKP on ask_dirty_p 100
RASKM on ask_dirty_m 100
{held_rail("dirty_p", levels["dirty_p"], edges)}
Xdirty_p rail_dirty_p pkd ask_dirty_p vdd 0 qsrc_up
{held_rail("dirty_m", levels["dirty_m"], edges)}
Xdirty_m rail_dirty_m pkd ask_dirty_m vdd 0 qsrc_dn

* VCM source
* The VCM comparator's outputs are high while CKD is, so each request copies CKD's own edges.
Vsel_up sel_up 0 {pwl(stepped([1.0 if value else 0.0 for value in up], edges, 0.1e-9))}
Vsel_dn sel_dn 0 {pwl(stepped([1.0 if value else 0.0 for value in down], edges, 0.1e-9))}
Bvcm_up up_vcm_s 0 v = v(sel_up)*v(ckd)
Bvcm_dn dn_vcm_s 0 v = v(sel_dn)*v(ckd)
Rvcm_up up_vcm_s up_vcm 100
Rvcm_dn dn_vcm_s dn_vcm 100
{held_rail("vcm", levels["vcm"], edges)}
Xvcm rail_vcm pkc up_vcm dn_vcm vdd 0 qsrc_vcm

* clean sources, the library cell with the core's sizes
Vup_clean_p up_clean_p_s 0 {pwl(decision_steps(up, DECISION_P, vdd))}
Vdn_clean_p dn_clean_p_s 0 {pwl(decision_steps(down, DECISION_P, vdd))}
Rup_clean_p up_clean_p_s up_clean_p 100
Rdn_clean_p dn_clean_p_s dn_clean_p 100
{held_rail("clean_p", levels["clean_p"], edges)}
Xclean_p rail_clean_p pkc up_clean_p dn_clean_p vdd 0 qsrc_bidir c_up={sizes["c_up_cp"]:.6g} c_dn={sizes["c_dn_cp"]:.6g}
Vup_clean_m up_clean_m_s 0 {pwl(decision_steps(up, DECISION_M, vdd))}
Vdn_clean_m dn_clean_m_s 0 {pwl(decision_steps(down, DECISION_M, vdd))}
Rup_clean_m up_clean_m_s up_clean_m 100
Rdn_clean_m dn_clean_m_s dn_clean_m 100
{held_rail("clean_m", levels["clean_m"], edges)}
Xclean_m rail_clean_m pkc up_clean_m dn_clean_m vdd 0 qsrc_bidir c_up={sizes["c_up_cm"]:.6g} c_dn={sizes["c_dn_cm"]:.6g}
""" + control(CELLS, edges[-1] + 0.5e-9, "packets.dat")


def core_deck(rows):
    edges = window_edges(len(rows))
    up = [direction == "up" for _, direction, _ in rows]
    levels = {name: rail_levels(rows, *CORE[name][:2]) for name in CORE}
    setpoints = {name: [level + (CORE_SETPOINT if ask else -CORE_SETPOINT)
                        for level, ask in zip(levels[name], up)] for name in CORE}
    return CLOCKS + f"""
* the other sources on the packet clocks
CLPKC pkc 0 10f

* rails, the dirty pins following the clean ones so that the open start-up shorts leak nothing
{held_rail("core_p", levels["core_p"], edges)}
{held_rail("core_m", levels["core_m"], edges)}
Vdirty_p dirty_p 0 {pwl(stepped(levels["core_p"], edges))}
Vdirty_m dirty_m 0 {pwl(stepped(levels["core_m"], edges))}
Vvcm vcm 0 0.6

* setpoints through 1 kohm onto the top level's MOS capacitors
Vset_p set_p_s 0 {pwl(stepped(setpoints["core_p"], edges))}
Vset_m set_m_s 0 {pwl(stepped(setpoints["core_m"], edges))}
Rset_p set_p_s set_p 1k
Rset_m set_m_s set_m 1k
XKCP 0 set_p 0 0 sg13_lv_nmos w=12u l=12u
XKCM vdd set_m vdd vdd sg13_lv_pmos w=12u l=12u

* codes, crossover phases, reset and shorts held low
Vquiet quiet 0 0
RQ0 quiet dp 100
RQ1 quiet dm 100
RQ2 quiet phi2_core 100
RQ3 quiet xo_core 100
RQ4 quiet rst 100
RQ5 quiet shortp 100
RQ6 quiet shortm 100
XCORE rail_core_p rail_core_m dirty_p dirty_m vcm set_p set_m vcm vcm dp dm phi2_core xo_core
+ ckc pkc rst shortp shortm vdd 0 nenreg_core
""" + control(CORE, edges[-1] + 0.5e-9, "packets_core.dat",
                   [f"v(xcore.{name})" for name in DECISIONS])


def window_differences(time, charge, edges):
    """Change of a running count over each window."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise BlockError("time is not increasing")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise BlockError(f"the record ends at {time[-1]:.4g} s, {edges[-1]:.4g} s needed")
    return np.diff(np.interp(edges, time, np.asarray(charge, dtype=float)))


def check_clock(time, clock, edges, vdd, name):
    """Exactly one rising edge of a packet clock in every window, and the clock low at the edges."""
    clock = np.asarray(clock, dtype=float)
    high = clock > vdd / 2
    if np.any(np.interp(edges, time, clock) > vdd / 2):
        raise BlockError(f"{name} is high at a window edge")
    rising = np.asarray(time)[1:][high[1:] & ~high[:-1]]
    counts = np.histogram(rising, bins=edges)[0]
    if np.any(counts != 1):
        raise BlockError(f"{name} rises {counts.tolist()} times in the windows")


def check_decisions(time, asked, refused, edges, rows, vdd, name):
    """The comparator asked for the planned direction at the end of every measured window."""
    ends = edges[1:] - 1e-9
    asked_at = np.interp(ends, time, np.asarray(asked, dtype=float)) > vdd / 2
    refused_at = np.interp(ends, time, np.asarray(refused, dtype=float)) > vdd / 2
    for index, (_, direction, measured) in enumerate(rows):
        want = direction == "up"
        if measured and (asked_at[index] != want or refused_at[index] == want):
            raise BlockError(f"{name} comparator did not ask for {direction} in window {index}")


def group_by_level(charges, levels, keep):
    """Mean charge and spread per rail level over the kept windows, levels in ascending order."""
    charges = np.asarray(charges, dtype=float)
    levels = np.round(np.asarray(levels, dtype=float), 9)
    keep = np.asarray(keep, dtype=bool)
    if charges.shape != levels.shape or charges.shape != keep.shape:
        raise BlockError("charges, levels and windows do not match")
    if not keep.any():
        raise BlockError("no packet to keep")
    result = {"v": [], "q": [], "spread": []}
    for level in np.unique(levels[keep]):
        chosen = charges[keep & (levels == level)]
        if chosen.size < 2:
            raise BlockError(f"only {chosen.size} packet at {level} V")
        result["v"].append(float(level))
        result["q"].append(float(chosen.mean()))
        result["spread"].append(float(chosen.max() - chosen.min()))
    return result


def packets_from_waves(waves, rails, rows, vdd):
    """Per rail and direction: levels, mean packet (C, positive in its own direction), spread.

    The counters run up with charge out of the rail into the source.
    """
    edges = window_edges(len(rows))
    time = waves["time"]
    for clock in ("pkd", "pkc"):
        check_clock(time, waves[clock], edges, vdd, clock)
    result = {}
    for name, (setpoint, step, directions) in rails.items():
        out_of_rail = COUNTER * window_differences(time, waves["q_" + name], edges)
        levels = rail_levels(rows, setpoint, step)
        for direction in directions:
            sign = -1.0 if direction == "up" else 1.0
            keep = [measured and (len(directions) == 1 or planned == direction)
                    for _, planned, measured in rows]
            result[f"{name}_{direction}"] = group_by_level(sign * out_of_rail, levels, keep)
    return result


def at_setpoint(table, level):
    for volts, charge in zip(table["v"], table["q"]):
        if abs(volts - level) < 1e-6:
            return charge
    raise BlockError(f"no packet at {level} V")


def load(path, rails, extra=()):
    return read_wrdata(path, [f"q_{name}" for name in rails] + ["pkd", "pkc"] + list(extra))


def measure_cells(env):
    sizes = bidir_sizes(read_text(ROOT / "cells" / "nenreg_core.spice"),
                        read_text(ROOT / "cells" / "qsrc_bidir.spice"))
    rows = schedule(0)
    run_deck(env, "packets", "packet charge of the library sources", cells_deck(env, sizes, rows))
    waves = load(env["dir"] / "model" / "packets.dat", CELLS)
    result = packets_from_waves(waves, CELLS, rows, env["vdd"])
    for key, (table, level) in SCALARS.items():
        result[key] = at_setpoint(result[table], level)
    result.update(sizes)
    return result


def measure_core(env):
    """The drawn core's own clean sources, decided by its own comparators."""
    rows = schedule(2, warmup=1)
    run_deck(env, "packets_core", "packet charge of the drawn core's clean sources",
             core_deck(rows))
    waves = load(env["dir"] / "model" / "packets_core.dat", CORE, DECISIONS)
    edges = window_edges(len(rows))
    check_decisions(waves["time"], waves["belowp"], waves["abovep"], edges, rows, env["vdd"],
                    "core VREFP")
    check_decisions(waves["time"], waves["belowm"], waves["abovem"], edges, rows, env["vdd"],
                    "core VREFM")
    result = packets_from_waves(waves, CORE, rows, env["vdd"])
    for key, (table, level) in CORE_SCALARS.items():
        result[key] = at_setpoint(result[table], level)
    return result


def measure(env, core=False):
    result = measure_cells(env)
    if core:
        result.update(measure_core(env))
    return result
