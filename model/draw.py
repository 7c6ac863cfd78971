"""Charge that the MDAC draws from each reference rail a cycle, by stage code and input level."""
import numpy as np

from model.spice import BlockError, gen_codes, read_wrdata, run_deck

PERIOD = gen_codes.PERIOD_NS * 1e-9
CLOCK_EDGE = 1e-9  # where the testbench harness's CLK first rises; every cycle starts here
WINDOW_START = 5e-9  # into phi1, well clear of every switch edge
WARMUP = 24  # the top-plate reset level settles with a time constant of 5 to 8 cycles
STEP = 0.01  # dirty above clean on every other cycle of a code, volts


def grid():
    """Measured levels and dirty offsets: each code's input range covered end to end, codes
    interleaved so that each follows every other, and the dirty rails STEP high on every other
    level of a code, so the slopes and the fits in vin come from one pass."""
    ranges = {1: np.linspace(0.2, 0.69, 8), 0: np.linspace(-0.15, 0.15, 6),
              -1: np.linspace(-0.2, -0.69, 8)}
    order = [1, 0, -1, 1, -1, 0, 1, -1, 1, 0, -1, 1, -1, 0, 1, -1, 0, 1, -1, 0, 1, -1]
    # a fixed walk through each code's levels, so neighbours in time are far apart in vin
    walk = {1: [0, 4, 2, 6, 1, 5, 3, 7], 0: [0, 3, 1, 4, 2, 5], -1: [3, 7, 1, 5, 0, 4, 2, 6]}
    taken = {code: 0 for code in ranges}
    levels, offsets = [], []
    for code in order:
        index = walk[code][taken[code]]
        taken[code] += 1
        levels.append(round(float(ranges[code][index]), 4))
        offsets.append(index % 2)
    return levels, offsets


LEVELS, OFFSETS = grid()
MEASURED = len(LEVELS)
RAILS = {"vrefp": 0.95, "vrefm": 0.25, "vcm": 0.6}
CODES = (1, 0, -1)
CODE_NAMES = {1: "pos", 0: "zero", -1: "neg"}
CHARGES = ("q_dirty_p", "q_dirty_m", "q_clean_p", "q_clean_m", "q_vcm")
METERS = {"q_dirty_p": "vmdp", "q_dirty_m": "vmdm", "q_clean_p": "vmcp", "q_clean_m": "vmcm",
          "q_vcm": "vmcm0"}
BIAS = "v(xmdac.vincm)"  # top-plate reset level, the slowest node to settle
WAVES = ["phi2", "xo", BIAS] + [f"i({meter})" for meter in METERS.values()]

# Dirty charge from shortly before phi2 to shortly after XO, which takes the dirty switches'
# own turn-on and turn-off charge; anything outside it is reported as the rest of the cycle.
BEFORE_PHI2 = 0.5e-9
AFTER_XO = 1.5e-9

DECK = """
* supplies and bias
Vdd vdd 0 {{vdd}}
Vdda vdda 0 {{vdda}}
Ib vdda ib 20u

* clock and enables
VCLK clk_s 0 pulse(0 {{vdd}} 1n 100p 100p 9.9n 20n)
RCLK clk_s clk 50
VRUN run_s 0 pwl(0 0 5n 0 5.1n {{vdd}})
RRUN run_s run 100
VAMP amp_s 0 pwl(0 0 25n 0 25.1n {{vdd}})
RAMP amp_s amp 100
VENC enc_s 0 0
RENC enc_s enc 100

XPG clk run amp enc phi1 phi1b phi1e phi1eb phi2 phi2b phi2e xo xob ckd pkd ckc pkc vdd 0 phasegen
CLCKD ckd 0 20f
CLPKD pkd 0 30f
CLCKC ckc 0 15f
CLPKC pkc 0 30f

* rails, each from its own source through a meter; the dirty ones step up on some cycles
Vsdp sdp 0 {dirty_p}
Vmdp sdp vrefp_d 0
Vscp scp 0 {vrefp}
Vmcp scp vrefp_c 0
Vsdm sdm 0 {dirty_m}
Vmdm sdm vrefm_d 0
Vscm scm 0 {vrefm}
Vmcm scm vrefm_c 0
Vsvcm svcm 0 {vcm}
Vmcm0 svcm vcm 0

* input levels and codes, through 50 ohm and 100 ohm
{sources}
RVP vinp_s vinp 50
RVN vinn_s vinn 50
RDP dp_s dp 100
RDM dm_s dm 100

* The crossover bank as the schematic cell, as in the xover bench: inside the extracted core it
* tripled the cost of every cycle, and the core's clean loops sit idle here anyway.
XXO bpp bpn vrefp_d vrefp_c vrefm_d vrefm_c vcm dp dm phi2 xo vdd 0 xover_bank
XMDAC vinp vinn bpp bpn voutp voutn vcm ib phi1 phi1b phi1e phi1eb phi2 phi2b vdda 0 mdac

* next stage, 0.5 pF a side behind a switch on PHI2E
XNSP voutp phi2e nsp 0 sg13_lv_nmos w=4u l=0.13u
XNSN voutn phi2e nsn 0 sg13_lv_nmos w=4u l=0.13u
XNCP nsp 0 cap_cmim w=18.26u l=18.26u
XNCN nsn 0 cap_cmim w=18.26u l=18.26u

* No operating point: at ss_cold it failed at the IBIAS diode for some first input levels and
* not for others, whatever the guesses and stepping options. The run starts from typical bias
* levels instead, and the warm-up settles the rest.
.ic v(ib)=0.39 v(xmdac.vincm)=0.39 v(xmdac.ga)={{vdda-0.45}} v(xmdac.xota.vbp)={{vdda-0.54}}
+ v(xmdac.xota.cmc)={{vdda-0.54}} v(xmdac.xota.vbc)=0.81 v(xmdac.xota.nbc)=0.31
+ v(nsp)=0.6 v(nsn)=0.6

.control
set num_threads=1
save {saves}
tran 0.1n {stop}n 0 0.5n uic
wrdata {name}.dat {waves}
.endc
"""


def schedule(levels, warmup=None):
    """Every simulated cycle's level: one at zero input, the warm-up, then the measured levels."""
    warmup = WARMUP if warmup is None else warmup
    repeated = levels * (warmup // len(levels) + 1)
    return [0.0] + repeated[len(repeated) - warmup:] + levels


def first_measured(warmup=None):
    return 1 + (WARMUP if warmup is None else warmup)


def dirty_steps(offsets, setpoint, warmup=None):
    """The dirty rail's PWL: setpoint, or STEP above it in the measured cycles whose offset is 1,
    moved 1 ns after the cycle's window opens in phi1, while every dirty switch is open."""
    first = first_measured(warmup)
    points = [(0.0, setpoint)]
    level = setpoint
    for index, offset in enumerate(offsets):
        target = round(setpoint + STEP * offset, 6)
        if target != level:
            start = CLOCK_EDGE + WINDOW_START + (first + index) * PERIOD + 1e-9
            points += [(start, level), (start + 1e-9, target)]
            level = target
    return "pwl(" + " ".join(f"{time * 1e9:.2f}n {value}" for time, value in points) + ")"


def deck_body(name, levels, offsets, warmup=None):
    """The deck: the scheduled levels and codes, with the dirty rails stepping between cycles."""
    simulated = schedule(levels, warmup)
    sources = gen_codes.sources(simulated, [gen_codes.stage_code(level) for level in simulated])
    stop = 1e9 * (CLOCK_EDGE + WINDOW_START + len(simulated) * PERIOD) + 0.5
    return DECK.format(
        sources=sources.strip(), name=name, stop=f"{stop:.1f}",
        vrefp=RAILS["vrefp"], vrefm=RAILS["vrefm"], vcm=RAILS["vcm"],
        dirty_p=dirty_steps(offsets, RAILS["vrefp"], warmup),
        dirty_m=dirty_steps(offsets, RAILS["vrefm"], warmup),
        saves=" ".join(WAVES), waves=" ".join(WAVES))


# waveform arithmetic

def cumulative_charge(time, current):
    """Running integral of a current, trapezoidal on the simulator's own time points."""
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    steps = 0.5 * (current[1:] + current[:-1]) * np.diff(time)
    return np.concatenate(([0.0], np.cumsum(steps)))


def window_charge(time, charge, starts, ends):
    """Charge between each start and end, from a running integral."""
    if np.min(starts) < time[0] or np.max(ends) > time[-1]:
        raise BlockError("a charge window lies outside the simulated time")
    return np.interp(ends, time, charge) - np.interp(starts, time, charge)


def rising_edges(time, wave, level):
    """Times at which a waveform crosses a level going up, linearly interpolated."""
    wave = np.asarray(wave, float)
    below = wave < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_edge_in(edges, starts, ends, what):
    """The first edge inside each window; a window without one raises BlockError."""
    found = []
    for start, end in zip(starts, ends):
        inside = edges[(edges > start) & (edges < end)]
        if not len(inside):
            raise BlockError(f"no {what} edge between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
        found.append(inside.min())
    return np.array(found)


def cycle_windows(first, count):
    starts = CLOCK_EDGE + WINDOW_START + PERIOD * np.arange(first, first + count)
    return starts, starts + PERIOD


def pass_charges(waves, first, count, supply):
    """Every rail's charge over each measured cycle, and the dirty charge outside phi2 to XO."""
    time = waves["time"]
    starts, ends = cycle_windows(first, count)
    phi2 = first_edge_in(rising_edges(time, waves["phi2"], supply / 2), starts, ends, "phi2")
    xo = first_edge_in(rising_edges(time, waves["xo"], supply / 2), phi2, ends, "XO")
    found = {}
    for name, meter in METERS.items():
        charge = cumulative_charge(time, waves[f"i({meter})"])
        found[name] = window_charge(time, charge, starts, ends)
        if name.startswith("q_dirty"):
            inside = window_charge(time, charge, phi2 - BEFORE_PHI2, xo + AFTER_XO)
            found[name + "_rest"] = found[name] - inside
    found["xo_delay"] = xo - phi2
    found["vincm"] = np.interp(starts, time, waves[BIAS])
    return found


def fit(vin, charge, offset=None, drift=None, degree=2):
    """Least-squares polynomial q(vin), highest power first, plus a slope on the dirty offset
    (volts) when one is given, and a term in the top-plate level's drift from its last measured
    value, which takes up what the warm-up left unsettled; returns the coefficients, the slope,
    the rms residual and the residuals."""
    vin = np.asarray(vin, float)
    charge = np.asarray(charge, float)
    offset = np.zeros_like(vin) if offset is None else np.asarray(offset, float)
    drift = np.zeros_like(vin) if drift is None else np.asarray(drift, float)
    stepped = bool(np.ptp(offset) > 0)
    drifting = bool(np.ptp(drift) > 0)
    extra = int(stepped) + int(drifting)
    # one cycle more than there are unknowns, so the residual means something
    degree = min(degree, len(np.unique(vin)) - 1 - extra, len(vin) - 2 - extra)
    if degree < 0:
        raise BlockError(f"{len(vin)} cycles cannot fit a polynomial and {extra} more terms")
    columns = [vin ** power for power in range(degree, -1, -1)]
    if stepped:
        columns.append(offset)
    if drifting:
        columns.append(drift)
    matrix = np.column_stack(columns)
    solution = np.linalg.lstsq(matrix, charge, rcond=None)[0]
    coefficients = list(solution[:degree + 1])
    slope = float(solution[degree + 1]) if stepped else 0.0
    residual = charge - matrix @ solution
    return coefficients, slope, float(np.sqrt(np.mean(residual ** 2))), residual


def memory(residual, previous):
    """Largest difference between the mean fit residuals after each previous code."""
    means = [np.mean(residual[previous == code]) for code in CODES if np.any(previous == code)]
    return float(max(means) - min(means)) if len(means) > 1 else 0.0


# the slope of each rail's charge on its dirty rail's offset, as the loops name it
SLOPES = {"q_clean_p": "g_p", "q_clean_m": "g_m", "q_dirty_p": "h_p", "q_dirty_m": "h_m"}


def summarize(code, vin, offset, previous, charges, drift=None):
    """Per-code polynomials of every charge at zero dirty offset, keyed by the code as text and
    ordered for np.polyval, each rail's slope on its dirty offset, and each fit's rms residual
    and previous-code memory."""
    code = np.asarray(code)
    vin = np.asarray(vin, float)
    offset = np.asarray(offset, float)
    previous = np.asarray(previous)
    drift = np.zeros_like(vin) if drift is None else np.asarray(drift, float)
    result = {"fit_rms": {}, "memory": {}, "mean": {}, "spread": {}, "vin_range": {}}
    for value in CODES:
        if not np.any(code == value):
            raise BlockError(f"no cycle with code {value}")
        chosen = vin[code == value]
        result["vin_range"][str(value)] = [float(chosen.min()), float(chosen.max())]
    for name, values in charges.items():
        values = np.asarray(values, float)
        if not np.all(np.isfinite(values)):
            raise BlockError(f"{name} holds a value that is not finite")
        result[name] = {}
        if name in SLOPES:
            result[SLOPES[name]] = {}
        for table in ("fit_rms", "memory", "mean", "spread"):
            result[table][name] = {}
        for value in CODES:
            chosen = code == value
            stepped = offset[chosen] if name in SLOPES else None
            coefficients, slope, rms, residual = fit(vin[chosen], values[chosen], stepped,
                                                     drift[chosen])
            result[name][str(value)] = coefficients
            if name in SLOPES:
                result[SLOPES[name]][str(value)] = [slope]
            result["fit_rms"][name][str(value)] = rms
            result["memory"][name][str(value)] = memory(residual, previous[chosen])
            result["mean"][name][str(value)] = float(np.mean(values[chosen]))
            result["spread"][name][str(value)] = float(np.ptp(values[chosen]))
    return result


def evaluate(result, name, code, vin):
    """One charge or slope of the fitted model for a cycle's code and differential input."""
    return float(np.polyval(result[name][str(code)], vin))


def measure(env):
    run_deck(env, "draw", "MDAC draw per cycle, dirty rails at and above the clean ones",
             deck_body("draw", LEVELS, OFFSETS), includes=["cells/mdac.spice"])
    waves = read_wrdata(env["dir"] / "model" / "draw.dat", WAVES)
    return parameters(waves, LEVELS, OFFSETS, env["vdd"])


def parameters(waves, levels, offsets, supply, warmup=None):
    """The model's draw parameters from the simulated waveforms of the scheduled levels."""
    first = first_measured(warmup)
    found = pass_charges(waves, first, len(levels), supply)
    code = [gen_codes.stage_code(value) for value in levels]
    # the warm-up ends on the last level, so the first measured cycle follows its code
    previous = code[-1:] + code[:-1]
    offset = STEP * np.asarray(offsets, float)
    drift = found["vincm"] - found["vincm"][-1]
    result = summarize(code, levels, offset, previous, {name: found[name] for name in CHARGES},
                       drift)
    samples = {"code": [float(value) for value in code], "vin": [float(value) for value in levels],
               "offset": [float(value) for value in offset],
               "previous": [float(value) for value in previous]}
    for name in CHARGES + ("q_dirty_p_rest", "q_dirty_m_rest"):
        samples[name] = [float(value) for value in found[name]]
    # The top-plate level from the first measured cycle to the last shows how far the warm-up
    # left it from settled.
    result.update(samples=samples, step=STEP, xo_delay=float(np.mean(found["xo_delay"])),
                  vincm_settling=float(found["vincm"][0] - found["vincm"][-1]))
    return result


def report(result):
    """The 'name = value' lines: charges in fC, slopes in fF."""
    lines = []
    for name in CHARGES:
        for value in CODES:
            label, key = f"{name}_{CODE_NAMES[value]}", str(value)
            lines.append(f"{label}_mean_fc = {1e15 * result['mean'][name][key]:.4f}")
            lines.append(f"{label}_spread_fc = {1e15 * result['spread'][name][key]:.4f}")
            lines.append(f"{label}_fit_rms_fc = {1e15 * result['fit_rms'][name][key]:.4f}")
            lines.append(f"{label}_memory_fc = {1e15 * result['memory'][name][key]:.4f}")
    for name in SLOPES.values():
        for value in CODES:
            label, key = f"{name}_{CODE_NAMES[value]}", str(value)
            lines.append(f"{label}_ff = {1e15 * result[name][key][0]:.3f}")
    for name in ("q_dirty_p_rest", "q_dirty_m_rest"):
        worst = np.max(np.abs(result["samples"][name]))
        lines.append(f"{name}_max_fc = {1e15 * worst:.4f}")
    lines.append(f"xo_delay_ns = {1e9 * result['xo_delay']:.3f}")
    lines.append(f"vincm_settling_mv = {1e3 * result['vincm_settling']:.3f}")
    return lines
