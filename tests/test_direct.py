# ----------------------------------------------------------------------------
# test_direct.py    whole-circuit gain read at the output
# ----------------------------------------------------------------------------

import cmath
import math

import pytest

from measure.direct import direct_gain_db
from measure.wave import MeasureError


def test_known_gain():
    # 0.4 V out for 1 mV at the port is 52 dB
    port = cmath.rect(1e-3, 0.3)
    assert direct_gain_db(port, 0.4, 0.4j) == pytest.approx(20 * math.log10(400))


def test_takes_worse_side_in_both_orders():
    assert direct_gain_db(1e-3, 0.4, 0.2) == pytest.approx(20 * math.log10(200))
    assert direct_gain_db(1e-3, 0.2, 0.4) == pytest.approx(20 * math.log10(200))


def test_phase_does_not_change_gain():
    assert direct_gain_db(1e-3, -0.1, -0.1j) == pytest.approx(40.0)


def test_no_tone_fails():
    with pytest.raises(MeasureError):
        direct_gain_db(0, 0.4, 0.4)
    with pytest.raises(MeasureError):
        direct_gain_db(1e-3, 0, 0.4)
