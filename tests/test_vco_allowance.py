# ----------------------------------------------------------------------------
# test_vco_allowance.py    ring node loads of the VCO
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from vco_allowance import ring_loads, widened  # noqa: E402
from measure.netlist import subcircuit_lines  # noqa: E402
from measure.wave import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def loads(text):
    return ring_loads(subcircuit_lines(text, "vco"))


def test_case_loads_are_found():
    assert loads((CASES / "ring_loads.spice").read_text()) == {f"r{index}": "4f" for index in range(8)}


def test_only_the_ring_loads_change():
    text = (CASES / "ring_loads.spice").read_text()
    result = widened(text, "10f")
    assert loads(result) == {f"r{index}": "10f" for index in range(8)}
    changed = [(old, new) for old, new in zip(text.splitlines(), result.splitlines()) if old != new]
    assert len(changed) == 8
    assert ("CWR4    R4    VSS   4F       $ 40 um metal 1", "CWR4    R4    VSS   10f       $ 40 um metal 1") in changed
    assert "cwring  vring vss   20f" in result
    assert "cr3     r3    vss   1p" in result
    assert "cdecoy  outp  vss   4f" in result


def test_the_circuit_holds_its_ring_loads():
    text = (ROOT / "circuits" / "vco.spice").read_text()
    assert set(loads(widened(text, "10f")).values()) == {"10f"}


def test_missing_load_fails():
    text = (CASES / "ring_loads_missing.spice").read_text()
    with pytest.raises(MeasureError, match="r5"):
        widened(text, "10f")


def test_second_load_on_a_node_fails():
    text = (CASES / "ring_loads.spice").read_text().replace(".ends vco\n", "cwr0b   r0    vss   1f\n.ends vco\n")
    with pytest.raises(MeasureError, match="two"):
        widened(text, "10f")


def test_no_ring_fails():
    with pytest.raises(MeasureError):
        widened("* empty\n.end\n", "10f")
