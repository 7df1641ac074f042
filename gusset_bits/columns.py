"""The column's wiring in a SPICE netlist: each sense latch's LOAD joined to its BL, and one load
on each bit line."""
from collections import Counter
from pathlib import Path

from . import lef, spice

LATCH = "gsb_pufsa_1"
ROOT = Path(__file__).resolve().parent.parent


class ColumnError(Exception):
    """A netlist that cannot be read; the message is one line."""


def latch_ports():
    text = spice.read(ROOT / "cells" / LATCH / f"{LATCH}.cdl")
    return [name for name, _ in lef.ports(text, LATCH)]


def joined_lines(text):
    """The lines of a SPICE netlist with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def instances(text, cell=LATCH):
    """(name, nodes) of every instance of cell, with continuation lines joined."""
    found = []
    for line in joined_lines(text):
        words = line.split()
        if words and words[0][0] in "Xx" and cell in words[1:]:
            position = words.index(cell)
            if any("=" in word for word in words[1:position]):
                raise ColumnError(f"unreadable instance line {line.strip()!r}")
            found.append((words[0], [word.lower() for word in words[1:position]]))
    return found


def problems(text, ports=None):
    """Wiring faults of the sense latches' loads; an empty list when each latch's LOAD is on its
    BL and each bit line has exactly one load."""
    ports = ports or latch_ports()
    found = []
    loads = Counter()
    lines = instances(text)
    if not lines:
        raise ColumnError(f"no {LATCH} instance")
    for name, nodes in lines:
        if len(nodes) != len(ports):
            found.append(f"{name}: {len(nodes)} nodes for the {len(ports)} ports of {LATCH}")
            continue
        pins = dict(zip(ports, nodes))
        if pins["LOAD"] != pins["BL"]:
            found.append(f"{name}: LOAD is on {pins['LOAD']}, not on its bit line {pins['BL']}")
        loads[pins["LOAD"]] += 1
    for net, count in sorted(loads.items()):
        if count > 1:
            found.append(f"bit line {net} has {count} loads")
    return found
