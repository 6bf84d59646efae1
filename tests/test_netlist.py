# ----------------------------------------------------------------------------
# test_netlist.py    mixer core devices by their connections
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from measure.netlist import core_devices, device_path, flicker_patterns
from measure.noise import summary_density
from measure.wave import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def test_schematic_roles():
    roles = core_devices((ROOT / "circuits" / "mixer_core.spice").read_text())
    assert roles["gm_p"] == ["xgp"]
    assert roles["gm_n"] == ["xgn"]
    assert roles["tail"] == ["xtail"]
    assert len(roles["switch"]) == 16


def test_extracted_roles():
    roles = core_devices((CASES / "core_extracted.spice").read_text())
    # the lna's device on a net named gp lies outside the core and is not
    # taken, the reversed diode finger x8 is no tail, and reversed fingers
    # (x0, x9) come after the forward ones
    assert roles == {"gm_p": ["x2", "x0"], "gm_n": ["x1"], "tail": ["x3", "x9"], "switch": ["x5", "x6"]}


def test_only_reversed_fingers_fail():
    text = (CASES / "core_extracted.spice").read_text().replace("X1 sn gn a_10_20#", "X1 a_10_20# gn sn")
    with pytest.raises(MeasureError, match="gm_n"):
        core_devices(text)


def test_missing_role_fails():
    text = (CASES / "core_extracted.spice").read_text().replace(" sn gn ", " sn gp ")
    with pytest.raises(MeasureError, match="gm_n"):
        core_devices(text)


def test_missing_or_open_subcircuit_fails():
    with pytest.raises(MeasureError):
        core_devices(".subckt other a b\n.ends\n")
    with pytest.raises(MeasureError):
        core_devices(".subckt mixer_core a b\nX0 a gp b b sky130_fd_pr__nfet_01v8 w=1 l=1\n")


def test_paths_and_patterns():
    assert device_path("xdut.xcore", "x3") == "m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8"
    summary = {"onoise_spectrum": 10.0,
               "onoise.m.xcore.x5.msky130_fd_pr__nfet_01v8.1overf": 3.0,
               "onoise.m.xcore.x50.msky130_fd_pr__nfet_01v8.1overf": 4.0,
               "onoise.m.xcore.x5.msky130_fd_pr__nfet_01v8.id": 1.0}
    patterns = flicker_patterns("xcore", ["x5"])
    # x5 must not take x50's flicker along
    assert [name for name in summary if re.search(patterns[0], name)] == [
        "onoise.m.xcore.x5.msky130_fd_pr__nfet_01v8.1overf"]
    assert summary_density(summary, patterns) == pytest.approx(7.0)
