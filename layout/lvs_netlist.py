"""Writes the LVS reference of nenreg_core: the core and its blocks from cells/, less the wire
estimates (ideal C named CW or Cw), which the layout replaces with drawn wires."""
import re
import sys

BLOCKS = ["nenreg_core", "cmp_clean_n", "cmp_clean_p", "qsrc_bidir", "xover_bank"]


def without_wire_estimates(text):
    return "".join(line for line in text.splitlines(keepends=True) if not re.match(r"C[Ww]", line))


def main(out):
    parts = ["* LVS reference of nenreg_core, written by layout/lvs_netlist.py from cells/\n"]
    for block in BLOCKS:
        text = open(f"cells/{block}.spice").read()
        if f".subckt {block} " not in text:
            sys.exit(f"cells/{block}.spice holds no subcircuit {block}")
        parts.append(without_wire_estimates(text))
    with open(out, "w") as handle:
        handle.write("\n".join(parts))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: lvs_netlist.py OUT.spice")
    main(sys.argv[1])
