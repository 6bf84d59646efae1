# ----------------------------------------------------------------------------
# test_kit_sizes.py    resistor widths and MIM sides the kit can draw
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# high-poly widths that the kit draws and extracts
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
MIM_SIDE_MAX = 30.0


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def parameter(line, name):
    match = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", line)
    if match is None:
        raise ValueError(f"no {name}= in: {line}")
    return float(match.group(1))


def size_faults(text):
    faults = []
    for line in joined_lines(text):
        if "sky130_fd_pr__res_high_po" in line:
            width = parameter(line, "w")
            if not any(abs(width - kit) < 1e-6 for kit in RESISTOR_WIDTHS):
                faults.append(f"resistor width {width} um: {line.split()[0]}")
        elif "sky130_fd_pr__cap_mim_m3_1" in line:
            side = max(parameter(line, "w"), parameter(line, "l"))
            if side > MIM_SIDE_MAX + 1e-9:
                faults.append(f"MIM side {side} um: {line.split()[0]}")
    return faults


@pytest.mark.parametrize("path", sorted((ROOT / "circuits").glob("*.spice")), ids=lambda path: path.name)
def test_circuits_use_kit_sizes(path):
    assert size_faults(path.read_text()) == []


def test_circuits_are_there():
    assert len(list((ROOT / "circuits").glob("*.spice"))) >= 9


def test_wrong_sizes_are_found():
    faults = size_faults((CASES / "kit_sizes_wrong.spice").read_text())
    assert faults == ["resistor width 1.0 um: xrone", "resistor width 2.0 um: xrtwo",
                      "MIM side 32.0 um: xcbig", "MIM side 80.0 um: xclong"]


def test_missing_width_fails():
    with pytest.raises(ValueError):
        size_faults("xr a b vss sky130_fd_pr__res_high_po l=10\n")
