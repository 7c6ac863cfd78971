"""Trip points and hysteresis of the five loop comparators, from servo loops in one transient."""

import numpy as np

from model.spice import BlockError, read_wrdata, run_deck

PERIOD = 20e-9
RAMP = 100e-12

# One bench clock drives CKC and the dirty comparators' CK with the same edges, so the two
# groups regenerate on the same time points. The first edge follows the power-down clear.
FIRST_EDGE = 6e-9
HIGH_TIME = 9.9e-9

# Times after each edge. The dirty comparators hold their outputs while the clock is high
# and decide within 2.5 ns. The clean ones hold theirs until the next decision, but at ss_cold
# a clean decision within 0.02 mV of the trip point lands up to 6 ns after the edge, so the
# reads wait 7 ns. The servo moves in the first window and remembers the decision in the
# second, which leaves every rail 10 ns to settle before the next edge.
READ_DELAY = 7e-9
UPDATE_WINDOW = (7.4e-9, 0.6e-9)
HOLD_WINDOW = (8.6e-9, 0.6e-9)

# Levels are read just before each edge.
LEVEL_LEAD = 0.5e-9

# name: group, rail node, setpoint, above output, below output
COMPARATORS = {
    "cp": ("clean", "vrefp_c", 0.95, "xcore.abovep", "xcore.belowp"),
    "cm": ("clean", "vrefm_c", 0.25, "xcore.abovem", "xcore.belowm"),
    "dp": ("dirty", "vrefp_d", 0.95, "abovep_d", "belowp_d"),
    "dm": ("dirty", "vrefm_d", 0.25, "abovem_d", "belowm_d"),
    "vcm": ("dirty", "vcm", 0.6, "abovecm", "belowcm"),
}

# Servo steps of each group: first, ratio a cycle, smallest, coarse cycles and fine cycles.
# The coarse steps reach first / (1 - ratio), 13 mV and 20 mV, about 10 and 6 offset sigmas.
# With a ratio of 0.7 the later steps reach 2.3 times a step, so they undo a wrong decision
# near the trip point. Both groups share one transient, so their cycles add up to the same count.
STEPS = {
    "clean": (4e-3, 0.7, 0.02e-3, 15, 15),
    "dirty": (6e-3, 0.7, 0.1e-3, 12, 18),
}

# A fine servo must stay within this many smallest steps, or it has not settled.
SETTLE_STEPS = 6

RELTOL = "1e-3"

SERVO = """
* {name} servo
* Each rail has two integrators, one used after a below decision and one after an above,
* chosen by a held copy of the last decision. In the coarse cycles both move together.
* dir is +1 after a below and -1 after an above.
Ba_{name} 0 a_{name} I=1e-6*dir_{name}*(v(c_{group})+v(f_{group})*v(h_{name}))
Ca_{name} a_{name} 0 1p
Bb_{name} 0 b_{name} I=1e-6*dir_{name}*(v(c_{group})+v(f_{group})*(1-v(h_{name})))
Cb_{name} b_{name} 0 1p
Bh_{name} 0 h_{name} I=0.02*v(hold)*(v({above})/v(vdd)-v(h_{name}))
Ch_{name} h_{name} 0 1p
Bo_{name} o_{name} 0 V=v(a_{name})*v(h_{name})+v(b_{name})*(1-v(h_{name}))
Bs_{name} s_{name} 0 V={level}+v(o_{name})
"""

CONTROL = """
.control
set num_threads=1
save {saved}
tran 0.1n {stop} 0 1n
linearize
wrdata {name}.dat {vectors}
.endc
"""

# The core's clean comparators decide on CKC with the packets, the crossover bank and the
# shorts held off. The rails come from the servo sources, the clean ones through 10 ohm onto
# the core's own 100 pF reservoirs, the dirty ones onto reservoirs of the top level's sizes.
CIRCUIT = """
.option reltol={reltol}

* supplies
Vdd vdd 0 {{vdd}}

* bench clock through 100 ohm, one for CKC and one for the dirty comparators
VCK ck_s 0 pulse(0 {{vdd}} {first} 100p 100p {high} {period})
RCKC ck_s ckc 100
VCKD ckd_s 0 pulse(0 {{vdd}} {first} 100p 100p {high} {period})
RCKD ckd_s ckd 100
VOFF off_s 0 0
VRST rst_s 0 pwl(0 {{vdd}} 4n {{vdd}} 4.1n 0)
RRST rst_s rst 100

* servo windows, in mV per ns of the coarse (c) and fine (f) steps of each group
VCC c_clean 0 pwl({c_clean})
VFC f_clean 0 pwl({f_clean})
VCD c_dirty 0 pwl({c_dirty})
VFD f_dirty 0 pwl({f_dirty})
VHOLD hold 0 pwl({hold})
{servos}
* setpoints through 1 kohm onto the 2 pF MOS capacitors of the top level
VSPC vsetp_cs 0 0.95
RSPC vsetp_cs vsetp_c 1k
XKCP 0 vsetp_c 0 0 sg13_lv_nmos w=12u l=12u
VSMC vsetm_cs 0 0.25
RSMC vsetm_cs vsetm_c 1k
XKCM vdd vsetm_c vdd vdd sg13_lv_pmos w=12u l=12u
VSPD vsetp_ds 0 0.95
RSPD vsetp_ds vsetp_d 1k
XKDP 0 vsetp_d 0 0 sg13_lv_nmos w=12u l=12u
VSMD vsetm_ds 0 0.25
RSMD vsetm_ds vsetm_d 1k
XKDM vdd vsetm_d vdd vdd sg13_lv_pmos w=12u l=12u
VSCM vsetcm_s 0 0.6
RSCM vsetcm_s vsetcm 1k
XKCC 0 vsetcm 0 0 sg13_lv_nmos w=12u l=12u

* rails
RRPC s_cp vrefp_c 10
RRMC s_cm vrefm_c 10
RRPD s_dp vrefp_d 10
XCRDP vrefp_d 0 cap_cmim w=141.4u l=141.4u
RRMD s_dm vrefm_d 10
XCRDM vrefm_d 0 cap_cmim w=115.5u l=115.5u
RRCM s_vcm vcm 10
XCRCM vcm 0 cap_cmim w=73u l=73u

* drawn core with its packets held off, the crossover bank idle and the shorts open
RPKC off_s pkc 100
RDP off_s dp 100
RDM off_s dm 100
RPHI off_s phi2 100
RXO off_s xo 100
RSHP off_s shortp 100
RSHM off_s shortm 100
CBPP bpp 0 0.5p
CBPN bpn 0 0.5p
XCORE vrefp_c vrefm_c vrefp_d vrefm_d vcm vsetp_c vsetm_c bpp bpn dp dm phi2 xo ckc pkc rst
+ shortp shortm vdd 0 nenreg_core

* dirty and VCM comparators, each output loaded by a gate
XCDP vrefp_d vsetp_d ckd abovep_d belowp_d vdd 0 cmp_latch_n
XCDM vrefm_d vsetm_d ckd abovem_d belowm_d vdd 0 cmp_latch_p
XCCM vcm vsetcm ckd abovecm belowcm vdd 0 cmp_latch_n wp=12u ngp=4 wl=4u ll=0.13u ngl=1 wt=8u
XL1 l1 abovep_d vdd 0 sg13g2_inv_1
XL2 l2 belowp_d vdd 0 sg13g2_inv_1
XL3 l3 abovem_d vdd 0 sg13g2_inv_1
XL4 l4 belowm_d vdd 0 sg13g2_inv_1
XL5 l5 abovecm vdd 0 sg13g2_inv_1
XL6 l6 belowcm vdd 0 sg13g2_inv_1
"""


def step_schedule(first, ratio, smallest, coarse, fine):
    """Coarse and fine step of every cycle: a shrinking common step, then the smallest split step."""
    coarse_steps = np.maximum(first * ratio ** np.arange(coarse), smallest)
    common = np.concatenate([coarse_steps, np.zeros(fine)])
    split = np.concatenate([np.zeros(coarse), np.full(fine, smallest)])
    return common, split


def cycle_count():
    counts = {coarse + fine for first, ratio, smallest, coarse, fine in STEPS.values()}
    if len(counts) != 1:
        raise BlockError("the servo groups must have the same number of cycles")
    return counts.pop() + 1


def window_points(values, window, first=FIRST_EDGE, period=PERIOD, ramp=RAMP):
    """PWL text of a pulse values[k] high in the window (start, plateau) after edge k, else 0."""
    start, plateau = window
    points = ["0 0"]
    for index, value in enumerate(values):
        opening = first + index * period + start
        for time, level in ((opening, 0.0), (opening + ramp, value), (opening + ramp + plateau, value),
                            (opening + 2 * ramp + plateau, 0.0)):
            points.append(f"{time * 1e9:.4f}n {level:.9g}")
    return " ".join(points)


def rate(steps, window=UPDATE_WINDOW, ramp=RAMP):
    """Window heights, in mV per ns, that move an integrator by steps over one window."""
    return np.asarray(steps) * 1e3 / ((window[1] + ramp) * 1e9)


def wave_names(names):
    nodes = ["ckc"]
    for name in names:
        group, rail, level, above, below = COMPARATORS[name]
        nodes += [above, below, f"o_{name}"]
    return nodes


def rising_edges(time, wave, threshold):
    """Times at which wave rises through threshold, interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    above = wave > threshold
    crossing = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - wave[crossing]) / (wave[crossing + 1] - wave[crossing])
    return time[crossing] + fraction * (time[crossing + 1] - time[crossing])


def read_cycles(time, clock, outp, outn, offset, supply, cycles, delay=READ_DELAY, lead=LEVEL_LEAD):
    """Rail offset before each clock edge and the decision read at delay after it: True for above.

    A read with both outputs on the same side of half the supply is undecided and raises, and
    so does a record without exactly the expected number of edges.
    """
    half = supply / 2
    edges = rising_edges(time, clock, half)
    if len(edges) != cycles:
        raise BlockError(f"{len(edges)} clock edges, {cycles} expected")
    reads = edges + delay
    if reads[-1] > time[-1] or edges[0] - lead < time[0]:
        raise BlockError("the record does not cover every decision")
    high = np.interp(reads, time, outp) > half
    low = np.interp(reads, time, outn) > half
    undecided = np.nonzero(high == low)[0]
    if len(undecided):
        raise BlockError(f"{len(undecided)} undecided reads, the first {reads[undecided[0]] * 1e9:.2f} ns")
    return np.interp(edges - lead, time, offset), high


def bracket(levels, above):
    """Trip point between the highest level read below and the lowest read above.

    Both sides must have been seen. Decisions that overlap (a below above an above) give the
    middle of the overlap, which is where they scatter.
    """
    levels = np.asarray(levels, dtype=float)
    above = np.asarray(above, dtype=bool)
    if not above.any() or above.all():
        raise BlockError("the servo saw only one side of its trip point")
    return (levels[~above].max() + levels[above].min()) / 2


def trip_points(levels, above, first, smallest, settle=SETTLE_STEPS):
    """Trip points after a below and after an above, from the fine cycles first onward.

    Each decision is filed under the one before it. A servo whose levels in either set spread
    over more than settle smallest steps has not settled and raises.
    """
    levels = np.asarray(levels, dtype=float)
    above = np.asarray(above, dtype=bool)
    if len(levels) != len(above) or first < 1 or first >= len(levels):
        raise BlockError("a servo record needs a decision on every level and a fine part")
    previous = above[first - 1:-1]
    levels = levels[first:]
    above = above[first:]
    trips = []
    for state, label in ((False, "below"), (True, "above")):
        chosen = previous == state
        if not chosen.any():
            raise BlockError(f"no decision after an {label} in the fine cycles")
        spread = np.ptp(levels[chosen])
        if spread > settle * smallest * (1 + 1e-6):
            raise BlockError(f"the servo after an {label} spread over {spread * 1e3:.3f} mV, "
                             f"more than {settle} steps of {smallest * 1e3:.3f} mV")
        trips.append(bracket(levels[chosen], above[chosen]))
    return tuple(trips)


def analyse(waves, names, supply, cycles):
    """Trip points after a below and after an above of every comparator in one record."""
    trips = {}
    for name in names:
        group, rail, level, outp, outn = COMPARATORS[name]
        first, ratio, smallest, coarse, fine = STEPS[group]
        levels, above = read_cycles(waves["time"], waves["ckc"], waves[outp], waves[outn],
                                    waves[f"o_{name}"], supply, cycles)
        # Level coarse + 1 is the first that only the split step has moved.
        trips[name] = trip_points(levels, above, coarse + 1, smallest)
    return trips


def offset_and_hysteresis(after_below, after_above):
    return (after_below + after_above) / 2, after_above - after_below


def deck(names, reltol=RELTOL, name="cmp_servo"):
    cycles = cycle_count()
    sources = {}
    for group in ("clean", "dirty"):
        common, split = step_schedule(*STEPS[group])
        sources[f"c_{group}"] = window_points(rate(common), UPDATE_WINDOW)
        sources[f"f_{group}"] = window_points(rate(split), UPDATE_WINDOW)
    sources["hold"] = window_points(np.ones(cycles), HOLD_WINDOW)
    servos = ""
    for key in names:
        group, rail, level, above, below = COMPARATORS[key]
        servos += SERVO.replace("dir_{name}", f"(v({below})-v({above}))/v(vdd)").format(
            name=key, group=group, above=above, level=level)
    nodes = wave_names(names)
    stop = FIRST_EDGE + (cycles - 1) * PERIOD + READ_DELAY + 1e-9
    return CIRCUIT.format(
        reltol=reltol, first=f"{FIRST_EDGE * 1e9:g}n", high=f"{HIGH_TIME * 1e9:g}n",
        period=f"{PERIOD * 1e9:g}n", servos=servos, **sources) + CONTROL.format(
        saved=" ".join(nodes), stop=f"{stop * 1e9:.1f}n", name=name,
        vectors=" ".join(f"v({node})" for node in nodes))


def measure(env, reltol=RELTOL):
    names = list(COMPARATORS)
    name = "cmp_servo"
    run_deck(env, name, f"{name}: comparator trip points from servo loops", deck(names, reltol, name))
    waves = read_wrdata(env["dir"] / "model" / f"{name}.dat", wave_names(names))
    trips = analyse(waves, names, env["vdd"], cycle_count())

    result = {}
    for key in COMPARATORS:
        offset, hysteresis = offset_and_hysteresis(*trips[key])
        result[f"offset_{key}"] = float(offset)
        result[f"hyst_{key}"] = float(hysteresis)
    return result
