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
