# ----------------------------------------------------------------------------
# test_parasitics.py    wiring capacitance read from extracted netlists
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from measure.parasitics import capacitors, node_loads, ring_coupling, value
from measure.wave import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def ring_text():
    return (CASES / "parasitics_ring.spice").read_text()


def test_values_in_every_notation():
    assert value("3.4e-15") == pytest.approx(3.4e-15)
    assert value("3.4f") == pytest.approx(3.4e-15)
    assert value("3.4fF") == pytest.approx(3.4e-15)
    assert value("300a") == pytest.approx(3e-16)
    assert value("2p") == pytest.approx(2e-12)


@pytest.mark.parametrize("word", ["2.5x", "", "f", "1meg", "abc"])
def test_unreadable_values_fail(word):
    with pytest.raises(MeasureError):
        value(word)


def test_pairs_add_and_self_loops_drop():
    pairs = capacitors(ring_text(), "vco")
    assert pairs[("r0", "vss")] == pytest.approx(3.0e-15)
    assert pairs[("r0", "r1")] == pytest.approx(1.2e-15)
    assert pairs[("r1", "vss")] == pytest.approx(4.0e-15)
    assert ("r0", "r0") not in pairs


def test_node_totals():
    loads = node_loads(ring_text(), "vco", ["r0", "r1"])
    assert loads["r0"]["total"] == pytest.approx(4.3e-15)
    assert loads["r1"]["total"] == pytest.approx(5.5e-15)
    assert loads["r1"]["to"]["vring"] == pytest.approx(0.3e-15)


def test_ring_coupling_keeps_before_and_after_apart():
    loads = node_loads(ring_text(), "vco", ["r0", "r1", "r2"])
    rows = ring_coupling(loads, ["r0", "r1", "r2"])
    assert [row["net"] for row in rows] == ["r0", "r1", "r2"]
    assert rows[0]["before"] == pytest.approx(0.1e-15)
    assert rows[0]["after"] == pytest.approx(1.2e-15)
    assert rows[1]["before"] == pytest.approx(1.2e-15)
    assert rows[1]["after"] == pytest.approx(0.0)
    assert rows[0]["phases"] == pytest.approx(1.3e-15)


def test_garbled_capacitor_fails():
    with pytest.raises(MeasureError):
        capacitors((CASES / "parasitics_garbled.spice").read_text(), "vco")


def test_missing_subcircuit_and_net_fail():
    with pytest.raises(MeasureError):
        capacitors(ring_text(), "mixer_core")
    with pytest.raises(MeasureError):
        node_loads(ring_text(), "vco", ["r5"])
