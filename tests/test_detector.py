# ----------------------------------------------------------------------------
# test_detector.py    peak detector readings less the zero
# ----------------------------------------------------------------------------

import math

import pytest

from measure.detector import signal_readings
from measure.wave import MeasureError


def test_offset_cancels():
    # a follower offset of -20 mV under 3 and 60 mV of signal
    low, high = signal_readings(-0.020, -0.017, 0.040)
    assert low == pytest.approx(0.003)
    assert high == pytest.approx(0.060)


def test_swapped_outputs_read_negative():
    # pk_out and pk_ref exchanged turn every reading and the zero over
    low, high = signal_readings(0.020, 0.017, -0.040)
    assert low == pytest.approx(-0.003)
    assert high == pytest.approx(-0.060)


def test_order_of_readings_kept():
    assert signal_readings(0.001, 0.005, 0.002) == pytest.approx([0.004, 0.001])
    assert signal_readings(0.001, 0.002, 0.005) == pytest.approx([0.001, 0.004])


def test_missing_or_garbled_readings_fail():
    with pytest.raises(MeasureError):
        signal_readings(0.001)
    with pytest.raises(MeasureError):
        signal_readings(math.nan, 0.003)
    with pytest.raises(MeasureError):
        signal_readings(0.001, "0.003")
