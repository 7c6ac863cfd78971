"""The five loops, cycle by cycle.

Each cycle k, with input level vin[k] and stage code d[k]:

  phi2, before XO   V_D  -= (q_dirty(D, vin) + h(D) (V_D - V_set)) / C_D     the slewing draw
  XO + 0.5 ns       dirty comparators decide on V_D
  XO to PHI2E       V_C  -= (q_clean(D, vin) + g(D) (V_D - V_C)) / C_C
  PHI2E falls       sample V_CP - V_CM                         the clean reference of cycle k
  phi1              clean comparators decide on V_C (+ noise), one packet each
                    V_C  += q_up(V_C) / C_C  or  -= q_dn(V_C) / C_C
                    dirty packets answer the XO decisions, VCM likewise

A comparator reads above when its input less the setpoint exceeds its trip point, which is the
offset less half the hysteresis after a below and plus half after an above. With decimation N the
clean comparators decide every Nth cycle and the sources repeat the last decision in between.
"""
import numpy as np

SETPOINT_P = 0.95
SETPOINT_M = 0.25
SETPOINT_CM = 0.6
REPEAT_TOLERANCE = 0.1


class ModelError(RuntimeError):
    """Parameters that the loops cannot use."""


class Packet:
    """Charge of one packet against its rail voltage, linear between the measured levels."""

    def __init__(self, table):
        try:
            volts = np.asarray(table["v"], dtype=float)
            charges = np.asarray(table["q"], dtype=float)
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"packet table unreadable: {error}") from error
        if volts.size < 1 or volts.size != charges.size or not np.all(np.isfinite(charges)):
            raise ModelError("packet table needs equal, finite v and q lists")
        # The loops take a packet to depend on its rail voltage alone, so repeated packets at one
        # level must agree; the sources here repeat within about 1%.
        spread = np.asarray(table.get("spread", np.zeros(volts.size)), dtype=float)
        if spread.size != volts.size:
            raise ModelError("packet table's spread list differs in length")
        worst = int(np.argmax(spread / np.maximum(np.abs(charges), 1e-30)))
        if spread[worst] > REPEAT_TOLERANCE * abs(charges[worst]):
            raise ModelError(f"packets at {volts[worst]:.4f} V differ by {spread[worst] * 1e15:.2f} fC "
                             f"on {charges[worst] * 1e15:.2f} fC, more than {REPEAT_TOLERANCE:.0%}: "
                             "not a repeatable packet source")
        order = np.argsort(volts)
        self.volts, self.charges = volts[order], charges[order]

    def __call__(self, rail):
        if self.volts.size == 1:
            return float(self.charges[0])
        return float(np.interp(rail, self.volts, self.charges,
                               left=None, right=None))


class Comparator:
    """Trip point with hysteresis and, optionally, Gaussian input noise."""

    def __init__(self, offset, hysteresis, noise=0.0):
        self.offset, self.hysteresis, self.noise = float(offset), float(hysteresis), float(noise)
        self.above = False

    def decide(self, difference, rng=None):
        trip = self.offset + (0.5 if self.above else -0.5) * self.hysteresis
        if rng is not None and self.noise > 0:
            difference += self.noise * rng.standard_normal()
        self.above = difference > trip
        return self.above


class Draw:
    """Charge drawn from one rail for a code and input level: a polynomial in vin for each code.

    The input is held inside the range that the block simulation covered for the code, so a fit
    is never extrapolated.
    """

    def __init__(self, fits, ranges=None):
        try:
            self.fits = {code: np.asarray(fits[str(code)], dtype=float) for code in (-1, 0, 1)}
            self.ranges = {code: (float(ranges[str(code)][0]), float(ranges[str(code)][1]))
                           for code in (-1, 0, 1)} if ranges else None
        except (KeyError, TypeError, ValueError, IndexError) as error:
            raise ModelError(f"draw fit unreadable: {error}") from error
        for code, fit in self.fits.items():
            if fit.ndim != 1 or fit.size < 1 or not np.all(np.isfinite(fit)):
                raise ModelError(f"draw fit for code {code} is not a list of numbers")

    def __call__(self, code, vin):
        if self.ranges:
            low, high = self.ranges[int(code)]
            vin = min(max(vin, low), high)
        return float(np.polyval(self.fits[int(code)], vin))


def build(parameters, noise=False):
    """The loops' parts from a parameter dictionary (see model.bench for its keys)."""
    try:
        packets = parameters["packets"]
        draw = parameters["draw"]
        comparators = parameters["comparators"]
        reservoirs = parameters["reservoirs"]
        noise_v = parameters.get("noise", {}) if noise else {}
        parts = {
            "up_cp": Packet(packets["clean_p_up"]), "dn_cp": Packet(packets["clean_p_dn"]),
            "up_cm": Packet(packets["clean_m_up"]), "dn_cm": Packet(packets["clean_m_dn"]),
            "up_dp": Packet(packets["dirty_p_up"]), "dn_dm": Packet(packets["dirty_m_dn"]),
            "up_vcm": Packet(packets["vcm_up"]), "dn_vcm": Packet(packets["vcm_dn"]),
            **{name: Draw(draw[name], draw.get("vin_range"))
               for name in ("q_dirty_p", "q_dirty_m", "q_clean_p", "q_clean_m", "q_vcm",
                            "g_p", "g_m", "h_p", "h_m")},
            "c_cp": float(reservoirs["c_cp"]), "c_cm": float(reservoirs["c_cm"]),
            "c_dp": float(reservoirs["c_dp"]), "c_dm": float(reservoirs["c_dm"]),
            "c_vcm": float(reservoirs["c_vcm"]),
            "cmp": {
                name: Comparator(comparators[f"offset_{name}"], comparators[f"hyst_{name}"],
                                 noise_v.get(f"noise_{name}", 0.0))
                for name in ("cp", "cm", "dp", "dm", "vcm")
            },
        }
    except KeyError as error:
        raise ModelError(f"parameter {error} is missing") from error
    for key in ("c_cp", "c_cm", "c_dp", "c_dm", "c_vcm"):
        if not parts[key] > 0:
            raise ModelError(f"reservoir {key} is not positive")
    return parts


def simulate(parameters, levels, codes, start=None, decimation=1, rng=None):
    """Runs the loops over the cycles of levels and codes; returns the rails sampled at PHI2E.

    start holds the rails' voltages at the first PHI2E (vcp, vcm, vdp, vdm, vvcm), as a record of
    the whole circuit reads them; without it every rail starts at its setpoint. rng, when given, draws the clean comparators' noise.
    """
    if len(levels) != len(codes):
        raise ModelError("levels and codes differ in length")
    if decimation < 1:
        raise ModelError("decimation must be at least 1")
    parts = build(parameters, noise=rng is not None)
    cmp = parts["cmp"]
    state = {"vcp": SETPOINT_P, "vcm": SETPOINT_M, "vdp": SETPOINT_P, "vdm": SETPOINT_M,
             "vvcm": SETPOINT_CM}
    if start:
        state.update({key: float(value) for key, value in start.items()})
    vcp, vcm, vdp, vdm, vvcm = (state[key] for key in ("vcp", "vcm", "vdp", "vdm", "vvcm"))
    count = len(codes)
    out = {name: np.empty(count) for name in ("vcp", "vcm", "vdp", "vdm", "vvcm")}
    up_p = up_m = True
    for k in range(count):
        code, vin = int(codes[k]), float(levels[k])

        if not (start and k == 0):
            vdp -= (parts["q_dirty_p"](code, vin)
                    + parts["h_p"](code, vin) * (vdp - SETPOINT_P)) / parts["c_dp"]
            vdm -= (parts["q_dirty_m"](code, vin)
                    + parts["h_m"](code, vin) * (vdm - SETPOINT_M)) / parts["c_dm"]
            vvcm -= parts["q_vcm"](code, vin) / parts["c_vcm"]
            dirty_p_above = cmp["dp"].decide(vdp - SETPOINT_P)
            dirty_m_above = cmp["dm"].decide(vdm - SETPOINT_M)
            vcm_above = cmp["vcm"].decide(vvcm - SETPOINT_CM)
            step_p, step_m = vdp - vcp, vdm - vcm
            vcp -= (parts["q_clean_p"](code, vin) + parts["g_p"](code, vin) * step_p) / parts["c_cp"]
            vcm -= (parts["q_clean_m"](code, vin) + parts["g_m"](code, vin) * step_m) / parts["c_cm"]
        else:
            dirty_p_above = cmp["dp"].decide(vdp - SETPOINT_P)
            dirty_m_above = cmp["dm"].decide(vdm - SETPOINT_M)
            vcm_above = cmp["vcm"].decide(vvcm - SETPOINT_CM)

        out["vcp"][k], out["vcm"][k] = vcp, vcm
        out["vdp"][k], out["vdm"][k], out["vvcm"][k] = vdp, vdm, vvcm

        if k % decimation == 0:
            up_p = not cmp["cp"].decide(vcp - SETPOINT_P, rng)
            up_m = not cmp["cm"].decide(vcm - SETPOINT_M, rng)
        vcp += (parts["up_cp"](vcp) if up_p else -parts["dn_cp"](vcp)) / parts["c_cp"]
        vcm += (parts["up_cm"](vcm) if up_m else -parts["dn_cm"](vcm)) / parts["c_cm"]
        # A record's dirty rails at PHI2E already hold that cycle's packets, which start 2 ns
        # after XO, so a run started from a record leaves them out of its first cycle.
        if not (start and k == 0):
            if not dirty_p_above:
                vdp += parts["up_dp"](vdp) / parts["c_dp"]
            if dirty_m_above:
                vdm -= parts["dn_dm"](vdm) / parts["c_dm"]
        vvcm += (-parts["dn_vcm"](vvcm) if vcm_above else parts["up_vcm"](vvcm)) / parts["c_vcm"]
    return out


def band_mv(out, first, count):
    """Peak-to-peak of the differential clean reference over count samples from first, in mV."""
    if first < 0 or count < 2 or first + count > len(out["vcp"]):
        raise ModelError(f"samples {first} to {first + count} lie outside the {len(out['vcp'])} simulated")
    values = out["vcp"][first:first + count] - out["vcm"][first:first + count]
    return float(values.max() - values.min()) * 1e3
