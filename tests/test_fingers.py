# ----------------------------------------------------------------------------
# test_fingers.py    extracted fingers merged into multi-finger devices
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))

from fingers import NetlistError, merged  # noqa: E402


def devices():
    text = merged((CASES / "fingers_vco.spice").read_text(), "vco")
    inside = text.split(".subckt vco")[1].split(".ends")[0]
    return [line.split() for line in inside.splitlines()[1:] if line.strip()]


def parameters(words):
    return dict((key, float(value)) for key, value in (word.split("=") for word in words if "=" in word))


def test_parallel_fingers_become_one_device():
    mirror = [words for words in devices() if words[1:3] == ["vring", "pb"] and "l=0.5" in words]
    assert len(mirror) == 1
    values = parameters(mirror[0])
    assert values["nf"] == 3
    assert values["w"] == pytest.approx(12)
    # the finger drawn the other way round gives its drain values to the source
    assert values["ad"] == pytest.approx(0.58 * 3)
    assert values["as"] == pytest.approx(0.60 * 2 + 0.70)
    assert values["pd"] == pytest.approx(4.29 * 3)
    assert values["ps"] == pytest.approx(4.30 * 2 + 5.00)


def test_other_lengths_and_nets_stay_apart():
    mos = [words for words in devices() if len(words) > 5 and words[5].endswith("fet_01v8")]
    assert len(mos) == 3
    long = [words for words in mos if "l=1" in words]
    assert len(long) == 1 and parameters(long[0])["nf"] == 1
    diode = [words for words in mos if words[1:4] == ["pb", "pb", "vdd"]]
    assert len(diode) == 1


def test_shorted_dummies_drop_and_the_rest_stays():
    names = [words[0] for words in devices()]
    assert "X5" not in names and "X6" not in names and "X8" not in names
    assert "X7" in names and "X9" in names and "C0" in names


def test_garbled_finger_fails():
    with pytest.raises(NetlistError):
        merged((CASES / "fingers_garbled.spice").read_text(), "vco")


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        merged((CASES / "fingers_vco.spice").read_text(), "mixer_core")
    with pytest.raises(NetlistError):
        merged((CASES / "fingers_vco.spice").read_text().replace(".ends", ""), "vco")
