"""Threshold mismatch for decks: a cell flattened with its own delvtrand on every device."""

import math
import re
import zlib

import numpy

# ASAP7 has no mismatch models. Every BSIM-CMG device gets the instance parameter
# delvtrand drawn with this sigma for one fin, divided by the square root of nfin.
SIGMA_ONE_FIN = 0.020
TOKEN = re.compile(r"[^\s{]*\{[^}]*\}\S*|\S+")
NODES = {"R": 2, "C": 2, "N": 4, "M": 4}


class NetlistError(ValueError):
    """A netlist line that the flattener cannot read."""


def sigma(fins):
    """Threshold sigma in volts of a device of this many fins."""
    if fins < 1:
        raise NetlistError(f"a device needs at least one fin, not {fins}")
    return SIGMA_ONE_FIN / math.sqrt(fins)


def logical_lines(text):
    """Lines with comments removed and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Every .subckt in the text, as name: (ports, element lines)."""
    found = {}
    inside = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise NetlistError(f".subckt {words[1] if len(words) > 1 else ''} starts inside .subckt {inside}")
            if len(words) < 2 or any("=" in word for word in words[2:]):
                raise NetlistError(f"cannot read the subcircuit header {line!r}")
            inside = words[1].lower()
            found[inside] = (words[2:], [])
        elif keyword == ".ends":
            if inside is None:
                raise NetlistError(".ends with no .subckt")
            inside = None
        elif inside is not None:
            if keyword.startswith("."):
                raise NetlistError(f"card {words[0]} inside .subckt {inside}")
            found[inside][1].append(line)
    if inside is not None:
        raise NetlistError(f".subckt {inside} has no .ends")
    return found


def flatten(text, cell, seed, name=None):
    """Cell CELL of the netlist as one flat .subckt NAME with a drawn delvtrand on every device.

    Internal nets take the instance path joined by underscores, and devices are named
    N followed by that path. The draws follow the file's order, depth first, from one
    generator seeded with SEED and the cell's name, so a seed gives the same draw every
    time and two cells of one seed draw independently.
    Returns the .subckt text and the number of devices drawn.
    """
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise NetlistError(f"the netlist has no .subckt {cell}")
    generator = numpy.random.default_rng([seed, zlib.crc32(cell.lower().encode())])
    ports = cells[cell.lower()][0]
    body = []

    def expand(key, nets, path, above):
        if key in above:
            raise NetlistError(f".subckt {key} holds itself")
        local = {}
        elements = cells[key][1]

        def net(node):
            upper = node.upper()
            if node == "0" or upper == "GND":
                return node
            if upper in nets:
                return nets[upper]
            if upper not in local:
                local[upper] = "_".join([*path, node])
            return local[upper]

        for line in elements:
            words = TOKEN.findall(line)
            letter = words[0][0].upper()
            if letter == "X":
                if len(words) < 2 or any("=" in word for word in words) or words[-1].lower() not in cells:
                    raise NetlistError(f"cannot read the instance {line!r}")
                model, pins = words[-1], words[1:-1]
                inner_ports = cells[model.lower()][0]
                if len(pins) != len(inner_ports):
                    raise NetlistError(f"{words[0]} gives {len(pins)} nets to .subckt {model} of {len(inner_ports)} ports")
                mapped = {port.upper(): net(pin) for port, pin in zip(inner_ports, pins)}
                expand(model.lower(), mapped, [*path, words[0]], (*above, key))
                continue
            if letter not in NODES or len(words) < NODES[letter] + 2:
                raise NetlistError(f"cannot read the element {line!r}")
            count = NODES[letter]
            nodes = [net(node) for node in words[1:1 + count]]
            rest = words[1 + count:]
            element = letter + "_".join([*path, words[0]]) if path else words[0]
            if letter in "NM":
                values = dict(word.split("=", 1) for word in rest[1:] if "=" in word)
                if len(values) != len(rest) - 1 or "nfin" not in values or "delvtrand" in values:
                    raise NetlistError(f"cannot draw the device {line!r}")
                try:
                    fins = int(values["nfin"])
                except ValueError:
                    raise NetlistError(f"cannot read nfin of {line!r}") from None
                shift = generator.normal(0.0, sigma(fins))
                rest = [*rest, f"delvtrand={shift:.6e}"]
            body.append(" ".join([element, *nodes, *rest]))

    expand(cell.lower(), {port.upper(): port for port in ports}, [], ())
    drawn = sum(1 for line in body if "delvtrand=" in line)
    head = " ".join([".subckt", name or cell, *ports])
    return "\n".join([head, *body, f".ends {name or cell}"]), drawn


def shifts(text):
    """The delvtrand of every device in a flattened netlist, by device name."""
    found = {}
    for line in logical_lines(text):
        match = re.search(r"\bdelvtrand=(\S+)", line)
        if match:
            found[line.split()[0]] = float(match[1])
    return found


def worst(figures):
    """The label and value of largest magnitude among figures over seeds, which must all be finite."""
    if not figures:
        raise NetlistError("no figure to take the worst of")
    for label, value in figures.items():
        if not math.isfinite(value):
            raise NetlistError(f"{label} is not a finite number ({value})")
    label = max(figures, key=lambda key: abs(figures[key]))
    return label, figures[label]
