# ----------------------------------------------------------------------------
# parasitics.py    wiring capacitance of nets in an extracted netlist
# ----------------------------------------------------------------------------

import re

from measure.netlist import subcircuit_lines
from measure.wave import MeasureError

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(meg|[afpnum])?f?$")


def value(word):
    """A SPICE capacitance such as 3.4e-15, 3.4f or 3.4ff, in farads."""
    match = VALUE.match(word.lower())
    if match is None or match.group(2) == "meg":
        raise MeasureError(f"cannot read the capacitance {word!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def capacitors(text, name):
    """Capacitance between each pair of nets of one subcircuit, in farads,
    keyed by the sorted pair; parallel capacitors add up."""
    pairs = {}
    for line in subcircuit_lines(text, name):
        words = line.split()
        if not words[0].startswith("c"):
            continue
        if len(words) < 4 or "=" in words[3]:
            raise MeasureError(f"cannot read the capacitor line {line!r}")
        first, second = words[1], words[2]
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + value(words[3])
    return pairs


def node_loads(text, name, nets):
    """For each net, its total wiring capacitance and its capacitance to
    every other net, in farads."""
    pairs = capacitors(text, name)
    loads = {}
    for net in nets:
        to = {}
        for (first, second), farads in pairs.items():
            if net in (first, second):
                other = second if first == net else first
                to[other] = to.get(other, 0.0) + farads
        if not to:
            raise MeasureError(f"no capacitor on net {net} in {name}")
        loads[net] = {"total": sum(to.values()), "to": to}
    return loads


def ring_coupling(loads, phases):
    """Coupling of each phase to the phases before and after it in the ring
    of phases, and to every other phase together, in farads."""
    rows = []
    for index, net in enumerate(phases):
        before = phases[index - 1]
        after = phases[(index + 1) % len(phases)]
        to = loads[net]["to"]
        others = sum(to.get(phase, 0.0) for phase in phases if phase != net)
        rows.append({"net": net, "total": loads[net]["total"], "before": to.get(before, 0.0),
                     "after": to.get(after, 0.0), "phases": others})
    return rows
