# ----------------------------------------------------------------------------
# netlist.py    mixer core devices found by their connections
# ----------------------------------------------------------------------------
"""Device names inside mixer_core, from the schematic or an extraction.

An extraction renames every device, so the gm pair, the tail and the
switches are found by the nets on their gates.
"""

import re

from measure.wave import MeasureError

NMOS = "sky130_fd_pr__nfet_01v8"
LO_NETS = {f"lo{index}" for index in range(8)}


def subcircuit_lines(text, name):
    """Device lines of one subcircuit, continuations joined, lower case."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            if found:
                raise MeasureError(f"subcircuit {name} is defined twice")
            inside, found = True, True
            lines = []
            continue
        if inside and words[0] == ".ends":
            inside = False
            continue
        if inside:
            lines.append(line)
    if not found:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    if inside:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return lines


def core_devices(text, name="mixer_core"):
    """NMOS instances of the core by role: gm_p, gm_n, tail, switch.

    gm_p and gm_n have their gates on gp and gn, the tail its gate on tail
    and neither drain nor source there (the diode has), and the switches
    their gates on lo0 to lo7. An extraction may write a finger with drain
    and source exchanged, so each role lists first the fingers drawn the
    right way round (drain on sp or sn for the pair, away from vss for the
    tail), and the first of a role serves as the probe of its vds.
    """
    roles = {"gm_p": [], "gm_n": [], "tail": [], "switch": []}
    reversed_fingers = {role: [] for role in roles}
    for line in subcircuit_lines(text, name):
        words = [word for word in line.split() if "=" not in word]
        if not words[0].startswith("x") or len(words) < 6 or words[-1] != NMOS:
            continue
        instance, drain, gate, source = words[0], words[1], words[2], words[3]
        if gate == "gp":
            role, forward = "gm_p", drain == "sp"
        elif gate == "gn":
            role, forward = "gm_n", drain == "sn"
        elif gate == "tail" and "tail" not in (drain, source):
            role, forward = "tail", drain != "vss"
        elif gate in LO_NETS:
            role, forward = "switch", True
        else:
            continue
        (roles if forward else reversed_fingers)[role].append(instance)
    for role in roles:
        if not roles[role]:
            raise MeasureError(f"no {role} device drawn the right way round in {name}")
        roles[role] += reversed_fingers[role]
    return roles


def device_path(prefix, instance):
    """ngspice path of a kit NMOS inside an instance path such as xdut.xcore."""
    return f"m.{prefix}.{instance}.m{NMOS}"


def flicker_patterns(prefix, instances):
    """Noise-summary patterns of the flicker terms of some instances."""
    escaped = re.escape(f".{prefix}.")
    return [rf"{escaped}{re.escape(instance)}\..*\.1overf$" for instance in instances]


# ----------------------------------------------------------------------------
# VCO ring edits
# ----------------------------------------------------------------------------

RING_STAGE = "vco_stage"
RING_INSTANCES = ("xs1", "xs2", "xs3", "xs4")
RING_NODES = tuple(f"r{index}" for index in range(8))
RAIL = "vring"
RAIL_INSIDE = "vring_ring"
FLAT_RING_DEVICES = 32      # eight transistors in each of four stages, fingers apart


def logical_lines(text):
    """Lines of a netlist with continuations joined, case kept."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def subcircuit_span(lines, name):
    """Indices of the .subckt line of subcircuit name and of its .ends in
    logical lines."""
    start = end = None
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            if start is not None:
                raise MeasureError(f"subcircuit {name} is defined twice")
            start = index
        elif start is not None and end is None and words[:1] == [".ends"]:
            end = index
    if start is None:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    if end is None:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return start, end


def transistor_nodes(words):
    """Drain, gate, source, bulk and model of a kit transistor instance line,
    or None for any other line."""
    nodes = [word for word in words[1:] if "=" not in word]
    if words[0].lower().startswith("x") and len(nodes) == 5 and nodes[-1].lower().endswith("fet_01v8"):
        return nodes
    return None


def ring_variant(text, drop_ring=False, extra=(), name="vco"):
    """Netlist text with subcircuit vco edited around its ring.

    The four ring stages (instances xs1 to xs4 of vco_stage) take their
    rail from a new node vring_ring, so that a source or sense element
    placed between vring and vring_ring carries the ring's whole rail
    current. With drop_ring the stages are removed. extra lines are added
    inside the subcircuit, where the ring nodes r0 to r7, vring, vring_ring
    and vss can be named.

    A flat extraction has no stage instances, so there the ring is every
    transistor with a terminal on a ring node.
    """
    lines = logical_lines(text)
    start, end = subcircuit_span(lines, name)
    out, stages, flat = lines[:start + 1], [], []
    for line in lines[start + 1:end]:
        words = line.split()
        lower = [word.lower() for word in words]
        if lower and ring_transistor(lower):
            flat.append(lower[0])
            if not drop_ring:
                out.append(" ".join(RAIL_INSIDE if word.lower() == RAIL else word for word in words))
            continue
        if lower and lower[0] in RING_INSTANCES:
            nodes = [word for word in lower[1:] if "=" not in word]
            if not nodes or nodes[-1] != RING_STAGE:
                raise MeasureError(f"{words[0]} in {name} is not an instance of {RING_STAGE}")
            if RAIL not in nodes[:-1]:
                raise MeasureError(f"{words[0]} in {name} does not connect to {RAIL}")
            stages.append(lower[0])
            if not drop_ring:
                out.append(" ".join(RAIL_INSIDE if word.lower() == RAIL else word for word in words))
            continue
        out.append(line)
    out.extend(extra)
    out.extend(lines[end:])
    if flat and stages:
        raise MeasureError(f"{name} holds both ring stages and ring transistors of its own")
    if flat:
        if len(flat) < FLAT_RING_DEVICES:
            raise MeasureError(f"{name} holds {len(flat)} ring transistors, fewer than the "
                               f"{FLAT_RING_DEVICES} of four stages")
        return "\n".join(out) + "\n"
    missing = sorted(set(RING_INSTANCES) - set(stages))
    if missing:
        raise MeasureError(f"{name} lacks the ring stages {', '.join(missing)}")
    return "\n".join(out) + "\n"


def ring_transistor(words):
    """A kit transistor line of a flat netlist with a terminal on a ring node."""
    nodes = transistor_nodes(words)
    return nodes is not None and any(node in RING_NODES for node in nodes[:3])
