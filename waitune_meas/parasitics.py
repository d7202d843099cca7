"""Wiring capacitance of a drawn cell, from the C cards of its extracted subcircuit."""
import re
from collections import Counter

from waitune_meas.netlist import NetlistError, read_subckts

C1_FF = 13600.0     # C1 a side
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)[a-z]*$", re.IGNORECASE)


def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"capacitance {text!r} is no number")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def cell(text, name):
    cells = read_subckts(text)
    if name not in cells:
        raise NetlistError(f"no .subckt {name} in the netlist")
    return cells[name]


def wiring(subckt):
    """Capacitance between each pair of nets in fF, from the cell's C cards."""
    pairs = Counter()
    for card in subckt.cards:
        if not card.name.startswith("c"):
            continue
        if len(card.tokens) < 4 or "=" in card.tokens[3]:
            raise NetlistError(f"capacitor card not read: {card.text()}")
        a, b = sorted(net.lower() for net in card.tokens[1:3])
        pairs[(a, b)] += 1e15 * farads(card.tokens[3])
    if not pairs:
        raise NetlistError(f"{subckt.name} has no wiring capacitance: not an extracted netlist")
    return pairs


def node(pairs, net, across):
    """A net's wiring to every other net but the one across C1."""
    return sum(value for (a, b), value in pairs.items() if net in (a, b) and across not in (a, b))


def figures(subckt):
    """The summing nodes' and outputs' wiring. Each node's coupling to the opposite output
    or summing node lies across C1 and adds to it, so it is reported apart."""
    pairs = wiring(subckt)
    s1p, s1n = node(pairs, "s1p", "x1n"), node(pairs, "s1n", "x1p")
    x1p, x1n = node(pairs, "x1p", "s1n"), node(pairs, "x1n", "s1p")
    across = (pairs[("s1n", "x1p")] + pairs[("s1p", "x1n")]) / 2
    return {
        "s1_wiring_ff": max(s1p, s1n),
        "s1_imbalance_ff": abs(s1p - s1n),
        "x1_wiring_ff": max(x1p, x1n),
        "x1_imbalance_ff": abs(x1p - x1n),
        "across_c1_pct": 100 * across / C1_FF,
        "total_wiring_ff": sum(pairs.values()),
    }
