"""Wiring capacitance of chosen nets in an extracted netlist."""
import re

from lnameas.netlist import NetlistError, logical_lines, subckt_lines

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?f?")


def farads(word):
    """A SPICE value with an optional scale suffix and unit, e.g. 6.4e-17 or 1.5fF."""
    match = VALUE.fullmatch(word.lower())
    if not match:
        raise NetlistError(f"not a capacitance: {word!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def capacitors(text, subckt=None):
    """Every capacitor element of a netlist, or of one subcircuit in it, as (node, node, farads)."""
    found = []
    for line in subckt_lines(text, subckt) if subckt else logical_lines(text):
        if not line.startswith("c"):
            continue
        words = [word for word in line.split() if "=" not in word]
        if len(words) != 4:
            raise NetlistError(f"capacitor line without two nodes and one value: {line!r}")
        found.append((words[1], words[2], farads(words[3])))
    return found


def net_capacitance(text, nets, subckt=None):
    """Total capacitance in fF on each net, from every capacitor with one end on it.

    A net that no capacitor touches is an error, since a renamed or missing net would
    otherwise read as zero."""
    totals = {net.lower(): 0.0 for net in nets}
    touched = set()
    for first, second, value in capacitors(text, subckt):
        if first == second:
            continue
        for node in (first, second):
            if node in totals:
                totals[node] += value * 1e15
                touched.add(node)
    missing = [net for net in totals if net not in touched]
    if missing:
        raise NetlistError("no capacitor on " + ", ".join(missing))
    return totals


def read_capacitance(path, nets, subckt=None):
    """net_capacitance of a netlist file; a missing file raises FileNotFoundError."""
    with open(path) as netlist:
        return net_capacitance(netlist.read(), nets, subckt)
