"""Reservoir capacitance of every rail, read from the netlists and the kit's capacitor corner."""
import ast
import operator
import re
from pathlib import Path

from model.spice import ROOT, BlockError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpfa])?", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}

CLEAN_RAILS = {"c_cp": "VREFP_C", "c_cm": "VREFM_C"}
DIRTY_RAILS = {"c_dp": "VREFP_D", "c_dm": "VREFM_D", "c_vcm": "VCM"}


def spice_value(text):
    """A number or an arithmetic expression of numbers with SPICE suffixes, e.g. 1.1*1.5E-15."""
    source = text.strip().strip("{}'\"").strip()
    if not source:
        raise BlockError(f"empty value '{text}'")
    pieces = []
    position = 0
    while position < len(source):
        char = source[position]
        if char.isspace() or char in "+-*/()":
            pieces.append(char)
            position += 1
            continue
        match = NUMBER.match(source, position)
        end = match.end() if match else position
        if not match or (end < len(source) and (source[end].isalnum() or source[end] in "._")):
            raise BlockError(f"cannot read the value '{text}'")
        mantissa = float(match.group(1) + (match.group(2) or ""))
        scale = SUFFIXES[match.group(3).lower()] if match.group(3) else 1.0
        pieces.append(repr(mantissa * scale))
        position = end
    try:
        tree = ast.parse("".join(pieces), mode="eval")
        return float(_evaluate(tree.body))
    except (SyntaxError, ZeroDivisionError, TypeError) as error:
        raise BlockError(f"cannot read the value '{text}': {error}") from error


def _evaluate(node):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return node.value
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.left), _evaluate(node.right))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.operand))
    raise TypeError("only numbers and + - * / are read")


def statements(text):
    """SPICE lines with continuations joined and comments removed."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].split("\t$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise BlockError("a continuation line opens the netlist")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subckt_body(text, name):
    """The statements inside .subckt NAME."""
    body = None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body = []
        elif body is not None and keyword == ".ends":
            return body
        elif body is not None:
            body.append(line)
    raise BlockError(f"no complete .subckt {name}")


def split_instance(line):
    """Positional words and key=value parameters of an instance line."""
    cleaned = re.sub(r"\s*=\s*", "=", line)
    positional, params = [], {}
    for word in cleaned.split():
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            positional.append(word)
    return positional, params


def rail_capacitance(body, net, carea, cjsw):
    """cap_cmim instances and C elements with one terminal on NET, in farads."""
    net = net.upper()
    total, found = 0.0, 0
    for line in body:
        positional, params = split_instance(line)
        kind = positional[0][0].upper()
        if kind == "X" and len(positional) >= 4 and positional[-1].lower() == "cap_cmim":
            terminals = [word.upper() for word in positional[1:3]]
            if (net in terminals) and terminals[0] != terminals[1]:
                if "w" not in params or "l" not in params:
                    raise BlockError(f"cap_cmim without w and l: {line}")
                width = spice_value(params["w"]) * 1e6
                length = spice_value(params["l"]) * 1e6
                copies = spice_value(params.get("m", "1"))
                total += copies * (carea * width * length + cjsw * 2 * (width + length))
                found += 1
        elif kind == "C":
            if len(positional) < 4:
                raise BlockError(f"capacitor without a value: {line}")
            terminals = [word.upper() for word in positional[1:3]]
            if (net in terminals) and terminals[0] != terminals[1]:
                total += spice_value(positional[3])
                found += 1
    if not found:
        raise BlockError(f"no capacitor on {net}")
    return total


def cap_corner(header_text):
    """cornerCAP.lib path and the section that the sign-off header selects."""
    for line in statements(header_text):
        words = line.split()
        if words[0].lower() == ".lib" and len(words) == 3 and Path(words[1]).name == "cornerCAP.lib":
            return Path(words[1]), words[2]
    raise BlockError("the header selects no cornerCAP.lib section")


def area_capacitance(corner_text, section):
    """cap_carea (F/um2) of one .LIB section of cornerCAP.lib."""
    inside = False
    for line in statements(corner_text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) > 1 and words[1].lower() == section.lower():
            inside = True
        elif keyword == ".endl":
            inside = False
        elif inside and keyword == ".param":
            match = re.match(r"\.param\s+cap_carea\s*=\s*(.+)$", line, re.IGNORECASE)
            if match:
                return spice_value(match.group(1))
    raise BlockError(f"no cap_carea in section {section}")


def sidewall_capacitance(models_text):
    """CJSW (F/um) of the cmim_core model."""
    for line in statements(models_text):
        if re.match(r"\.model\s+cmim_core\s", line, re.IGNORECASE):
            match = re.search(r"\bcjsw\s*=\s*([^\s)]+)", line, re.IGNORECASE)
            if match:
                return spice_value(match.group(1))
    raise BlockError("no CJSW on the cmim_core model")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    return path.read_text(errors="replace")


def measure(env):
    corner_path, section = cap_corner(read_text(env["header"]))
    carea = area_capacitance(read_text(corner_path), section)
    cjsw = sidewall_capacitance(read_text(corner_path.parent / "capacitors_mod.lib"))

    core = subckt_body(read_text(env["netlist"]), "nenreg_core")
    top = subckt_body(read_text(ROOT / "cells" / "nenreg.spice"), "nenreg")
    result = {key: rail_capacitance(core, net, carea, cjsw) for key, net in CLEAN_RAILS.items()}
    result.update({key: rail_capacitance(top, net, carea, cjsw) for key, net in DIRTY_RAILS.items()})
    return result
