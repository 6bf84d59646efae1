#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fingers.py    extracted fingers merged into multi-finger devices
# ----------------------------------------------------------------------------
"""Usage: python3 layout/fingers.py CELL INPUT.spice OUTPUT.spice

Magic extracts every finger of a transistor as a device of its own, which
doubles the VCO's simulation time against one device with nf fingers.
Fingers of one subcircuit that share gate, bulk, model, length and finger
width and join the same two nets are written as one device with the summed
width, junction areas and perimeters and nf set to their count; a finger
drawn the other way round gives its drain values to the source. Devices
with every terminal on one net (shorted dummies) are dropped. Every other
line, the wiring capacitors included, is kept as it is.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.netlist import logical_lines, subcircuit_span, transistor_nodes  # noqa: E402
from measure.wave import MeasureError  # noqa: E402

JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(RuntimeError):
    pass


def transistor(words):
    """(d, g, s, b, model, parameters) of a kit transistor line, or None."""
    nodes = transistor_nodes(words)
    if nodes is None:
        return None
    parameters = {}
    for word in words[1 + len(nodes):]:
        if "=" not in word:
            raise NetlistError(f"cannot read the transistor line {' '.join(words)!r}")
        key, value = word.split("=", 1)
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"cannot read {word!r} in {' '.join(words)!r}") from None
    for key in ("w", "l") + JUNCTIONS:
        if key not in parameters:
            raise NetlistError(f"no {key}= in {' '.join(words)!r}")
    if "nf" in parameters or "m" in parameters:
        raise NetlistError(f"a finger with nf or m: {' '.join(words)!r}")
    return (*nodes, parameters)


def shorted(words):
    nodes = [word for word in words[1:] if "=" not in word]
    if words[0].lower().startswith("x"):
        nodes = nodes[:-1]
    return len(nodes) >= 2 and len(set(nodes)) == 1


def merged(text, cell):
    """The netlist with the fingers of subcircuit cell merged."""
    lines = logical_lines(text)
    try:
        start, end = subcircuit_span(lines, cell)
    except MeasureError as error:
        raise NetlistError(str(error)) from None
    out, groups, order, rest = lines[:start + 1], {}, {}, []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        if shorted(words):
            continue
        device = transistor(words)
        if device is None:
            if words[0].lower().startswith("x") and "fet" in line.lower():
                raise NetlistError(f"cannot read the transistor line {line!r}")
            rest.append(line)
            continue
        drain, gate, source, bulk, model, parameters = device
        key = (min(drain, source), gate, max(drain, source), bulk, model, parameters["l"], parameters["w"])
        order.setdefault(key, (drain, source))
        if (drain, source) != order[key]:
            parameters = dict(parameters, ad=parameters["as"], pd=parameters["ps"],
                              **{"as": parameters["ad"], "ps": parameters["pd"]})
        groups.setdefault(key, []).append(parameters)

    for key, fingers in groups.items():
        drain, source = order[key]
        _, gate, _, bulk, model, length, width = key
        total = {name: sum(finger[name] for finger in fingers) for name in JUNCTIONS}
        out.append(f"Xf{len(out)} {drain} {gate} {source} {bulk} {model} "
                   + " ".join(f"{name}={total[name]:.6g}" for name in JUNCTIONS)
                   + f" w={width * len(fingers):.6g} l={length:.6g} nf={len(fingers)}")
    return "\n".join(out + rest + lines[end:]) + "\n"


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    cell, source, target = argv[1], Path(argv[2]), Path(argv[3])
    try:
        text = merged(source.read_text(), cell)
    except (OSError, NetlistError) as error:
        sys.exit(f"fingers.py: {error}")
    target.write_text(f"* {cell}, Magic's extraction with its fingers merged by layout/fingers.py\n" + text)


if __name__ == "__main__":
    main(sys.argv)
