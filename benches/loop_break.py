"""Writes mdac_break and ota_break, copies of cells/mdac.spice and cells/ota.spice for the stability bench."""
import re
import sys

# A test source across a closed switch shorts it, so the bench breaks each loop in series with the
# switches instead. The feedback switches' output side and bank A's CMC side move onto new ports.
# (subcircuit, its new name, ports added, {instance: (old terminal, new terminal)})
EDITS = [
    ("ota", "ota_break", ["CMS"], {
        "XSa2pn": ("CMC", "CMS"), "XSa2pp": ("CMC", "CMS"),
        "XSa2nn": ("CMC", "CMS"), "XSa2np": ("CMC", "CMS"),
    }),
    ("mdac", "mdac_break", ["FSP", "FSN", "CMS"], {
        "XMfpn": ("VOUTP", "FSP"), "XMfpp": ("VOUTP", "FSP"),
        "XMfnn": ("VOUTN", "FSN"), "XMfnp": ("VOUTN", "FSN"),
    }),
]


class NetlistError(Exception):
    pass


def rewrite(text, name, new_name, ports, terminals):
    """One subcircuit renamed, with the listed switch terminals moved onto the added ports."""
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines) if re.match(rf"\.subckt {name}\s", line)]
    ends = [k for k, line in enumerate(lines) if re.fullmatch(rf"\.ends {name}\s*", line)]
    if len(heads) != 1 or len(ends) != 1:
        raise NetlistError(f"expected one subcircuit {name}, found {len(heads)} heads and {len(ends)} ends")
    lines[heads[0]] = re.sub(rf"^\.subckt {name}", f".subckt {new_name}", lines[heads[0]]) + " " + " ".join(ports)
    lines[ends[0]] = f".ends {new_name}"
    moved = set()
    for k, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0] not in terminals:
            continue
        old, new = terminals[fields[0]]
        # drain or source of a MOS switch: the second or fourth field
        sides = [i for i in (1, 3) if fields[i] == old]
        if len(sides) != 1 or fields[0] in moved:
            raise NetlistError(f"{fields[0]} does not have {old} on exactly one side")
        fields[sides[0]] = new
        lines[k] = " ".join(fields)
        moved.add(fields[0])
    missing = sorted(set(terminals) - moved)
    if missing:
        raise NetlistError(f"{name} has no instance {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def with_break(ota_text, mdac_text):
    ota = rewrite(ota_text, *EDITS[0][:2], *EDITS[0][2:])
    mdac = rewrite(mdac_text, *EDITS[1][:2], *EDITS[1][2:])
    lines = mdac.splitlines()
    amplifiers = [k for k, line in enumerate(lines) if line.split()[-1:] == ["ota"]]
    if len(amplifiers) != 1:
        raise NetlistError(f"mdac holds {len(amplifiers)} ota instances, expected one")
    lines[amplifiers[0]] = lines[amplifiers[0]][:-len("ota")] + "CMS ota_break"
    mdac = "\n".join(lines) + "\n"
    header = "* MDAC and OTA with the loop breaks of the stability bench, written by benches/loop_break.py\n"
    return header + ota + "\n" + mdac


def main(out):
    try:
        text = with_break(open("cells/ota.spice").read(), open("cells/mdac.spice").read())
    except (OSError, NetlistError) as error:
        sys.exit(f"loop_break.py: {error}")
    with open(out, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: loop_break.py OUT.spice")
    main(sys.argv[1])
