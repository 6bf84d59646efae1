# ----------------------------------------------------------------------------
# deck.py    bench decks filled from their placeholders
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from measure.netlist import subcircuit_lines
from measure.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "circuits" / "rxfe.spice"
PLACEHOLDER = re.compile(r"@([A-Z][A-Z0-9_]*)@")


def text_of(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None


def wire_loads(top_level, nodes=None):
    """The top level's wire-load capacitors to vss, moved to the bench's ground."""
    lines = []
    for line in subcircuit_lines(top_level, "rxfe"):
        words = line.split()
        if words[0].startswith("c") and len(words) == 4 and words[2] == "vss":
            if nodes is None or words[1] in nodes:
                lines.append(f"{words[0]} {words[1]} 0 {words[3]}")
    if not lines:
        raise MeasureError("the top level holds no wire loads for the bench")
    return "\n".join(lines)


def filled(path, values, top_level=None):
    """Text of a bench deck with every @NAME@ replaced.

    @WIRE_LOADS@ becomes the top level's wire loads on the nets that the
    deck names. A placeholder left without a value fails.
    """
    path = Path(path)
    text = text_of(path)
    if not text.strip() or text.lstrip().startswith(("*", ".")):
        raise MeasureError(f"{path.name} does not begin with a title line")
    if "@WIRE_LOADS@" in text:
        loads = wire_loads(top_level if top_level is not None else text_of(TOP_LEVEL), set(text.split()))
        text = text.replace("@WIRE_LOADS@", loads)
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(PLACEHOLDER.findall(text)))
    if left:
        raise MeasureError(f"{path.name} keeps placeholders {', '.join(left)}")
    return text
