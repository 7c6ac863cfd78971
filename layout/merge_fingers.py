"""The extracted core with its parallel MOS fingers merged: python3 layout/merge_fingers.py IN OUT.

IN is the netlist that Magic extracts from the drawn core (signoff extract). Each set of MOS
fingers with the same model, gate, bulk, width and length between the same two nets becomes
one instance with m equal to their number, so the simulator evaluates the device once where
the layout draws it several times. A finger turned round (drain and source exchanged) is
turned back, with its areas and perimeters. The junction areas and perimeters enter the
model linearly, so the merged instance carries their mean and m times the mean is the drawn
sum. Capacitors, resistors and every other line are kept as they are.

Mismatch: the kit scales the threshold and mobility deviations by 1/sqrt(m w l), which a
merged instance keeps; its width and length deviations are one draw for all m fingers where
the drawn fingers draw each their own, so those two are larger than drawn, never smaller.
"""
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREA_KEYS = ("ad", "pd", "as", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def number(text):
    """A SPICE number with an optional scale suffix (f, p, n, u, m)."""
    try:
        if text and text[-1] in SUFFIX:
            return float(text[:-1]) * SUFFIX[text[-1]]
        return float(text)
    except ValueError:
        raise NetlistError(f"not a number: {text!r}") from None


def parse_mos(line):
    """Nets, model and parameters of one MOS instance line, or None for any other line."""
    tokens = line.split()
    if len(tokens) < 6 or not tokens[0][:1] in "Xx" or tokens[5] not in MOS_MODELS:
        return None
    name, drain, gate, source, bulk, model = tokens[:6]
    params = OrderedDict()
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"{name}: parameter without a value: {token!r}")
        key, value = token.split("=", 1)
        params[key] = value
    for key in AREA_KEYS + ("w", "l"):
        if key not in params:
            raise NetlistError(f"{name}: no {key}")
    if params.get("m", "1") != "1":
        raise NetlistError(f"{name}: already multiplied (m={params['m']})")
    return name, drain, gate, source, bulk, model, params


def merge(lines):
    """The netlist's lines with parallel MOS fingers merged; their count before and after."""
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line")
    groups = OrderedDict()
    out = []
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not read")
        mos = parse_mos(line)
        if mos is None:
            if line[:1] in "Xx" and len(line.split()) >= 6 and "mos" in line.split()[5]:
                raise NetlistError(f"unknown MOS model: {line.split()[5]}")
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = mos
        if source < drain:
            drain, source = source, drain
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        others = tuple((k, v) for k, v in params.items() if k not in AREA_KEYS)
        key = (drain, gate, source, bulk, model, others)
        if key not in groups:
            groups[key] = (name, [])
            out.append(key)
        groups[key][1].append(params)
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        drain, gate, source, bulk, model, others = item
        name, fingers = groups[item]
        count = len(fingers)
        areas = {k: sum(number(p[k]) for p in fingers) / count for k in AREA_KEYS}
        text = " ".join(f"{k}={areas[k]:.6g}" for k in AREA_KEYS)
        rest = " ".join(f"{k}={v}" for k, v in others)
        multiplier = f" m={count}" if count > 1 else ""
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} {text} {rest}{multiplier}")
    before = sum(len(f) for _, f in groups.values())
    return merged, before, len(groups)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_fingers.py IN OUT")
    with open(argv[1]) as handle:
        lines = handle.read().splitlines()
    merged, before, after = merge(lines)
    if before == 0:
        raise NetlistError(f"{argv[1]}: no MOS instance")
    with open(argv[2], "w") as handle:
        handle.write(f"* written by layout/merge_fingers.py from {argv[1]}: "
                     f"{before} MOS fingers as {after} instances\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {before} MOS fingers as {after} instances")


if __name__ == "__main__":
    main(sys.argv)
