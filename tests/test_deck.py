# ----------------------------------------------------------------------------
# test_deck.py    bench decks filled from their placeholders
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from measure.deck import PLACEHOLDER, filled, wire_loads
from measure.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECKS = sorted((ROOT / "benches" / "receiver").glob("*.sp")) + sorted((ROOT / "benches" / "model").glob("*.sp"))

TOP = """.subckt rxfe ant lo0 mix_ip vss
xlna ant out vss lna
clo0 lo0 vss 12f
cmip mix_ip vss 10f
cpair lo0 mix_ip 1f
.ends rxfe
"""


def write(folder, text, name="bench.sp"):
    path = folder / name
    path.write_text(text)
    return path


def test_placeholders_and_loads(tmp_path):
    path = write(tmp_path, "title\nvg lo0 0 @GATE@\nrx lo0 out 1k\n@WIRE_LOADS@\n.tran @STEP@ @STOP@\n.end\n")
    text = filled(path, {"GATE": 0.9, "STEP": "2e-11", "STOP": 1e-6}, top_level=TOP)
    assert "vg lo0 0 0.9" in text
    assert ".tran 2e-11 1e-06" in text
    # only the loads on nets that the deck names, moved to ground
    assert "clo0 lo0 0 12f" in text
    assert "cmip" not in text
    assert "cpair" not in text


def test_every_load_on_named_nets(tmp_path):
    path = write(tmp_path, "title\nr1 lo0 mix_ip 1k\n@WIRE_LOADS@\n.end\n")
    text = filled(path, {}, top_level=TOP)
    assert "clo0 lo0 0 12f" in text and "cmip mix_ip 0 10f" in text


def test_missing_value_fails(tmp_path):
    path = write(tmp_path, "title\nvg lo0 0 @GATE@\n.tran @STEP@ 1u\n.end\n")
    with pytest.raises(MeasureError, match="STEP"):
        filled(path, {"GATE": 0.9})


def test_missing_title_fails(tmp_path):
    path = write(tmp_path, "* no title\nvg lo0 0 1\n.end\n")
    with pytest.raises(MeasureError, match="title"):
        filled(path, {})
    with pytest.raises(MeasureError):
        filled(write(tmp_path, "", "empty.sp"), {})


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        filled(tmp_path / "absent.sp", {})


def test_no_loads_fails():
    with pytest.raises(MeasureError):
        wire_loads(".subckt rxfe a vss\nr1 a vss 1k\n.ends rxfe\n")
    with pytest.raises(MeasureError):
        wire_loads(TOP, {"nothing"})


@pytest.mark.parametrize("path", DECKS, ids=[path.name for path in DECKS])
def test_bench_decks_read_alone(path):
    text = path.read_text()
    lines = text.splitlines()
    # a title line, the banner naming the file, and a closing .end
    assert lines[0].strip() and not lines[0].startswith(("*", "."))
    assert any(line.startswith(f"* {path.name}") for line in lines[:6])
    assert lines[-1].strip() == ".end"
    assert ".control" in text and "set num_threads=1" in text
    assert set(PLACEHOLDER.findall(text)) >= {"HEADER", "NETLIST"}
