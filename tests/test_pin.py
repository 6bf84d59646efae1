# ----------------------------------------------------------------------------
# test_pin.py    control pin current
# ----------------------------------------------------------------------------

import os

import pytest

from measure.pin import largest_current
from measure.wave import MeasureError, column, read_table

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
LEVELS = (0.3, 0.9, 1.5)


def sweep(name):
    table = read_table(os.path.join(CASES, name))
    return column(table, "v-sweep"), column(table, "i(vctrl)")


def test_divider_pin_reads_its_low_end():
    # DC sweep of the tuning bench at tt, divider VCO
    current, control = largest_current(*sweep("pin_sweep.txt"), LEVELS)
    assert current == pytest.approx(2.8176e-6, rel=1e-4)
    assert control == pytest.approx(0.3)


def test_sign_is_dropped():
    assert largest_current([0.3, 0.9, 1.5], [1e-9, -3e-9, 2e-9], LEVELS) == pytest.approx((3e-9, 0.9))
    assert largest_current([0.3, 0.9, 1.5], [-1e-9, 3e-9, -2e-9], LEVELS) == pytest.approx((3e-9, 0.9))
    assert largest_current([0.3, 0.9, 1.5], [-4e-12, 1e-12, 2e-12], LEVELS) == pytest.approx((4e-12, 0.3))


def test_worst_in_both_orders():
    assert largest_current([0.3, 0.9, 1.5], [0.5e-9, 1e-9, 2e-9], LEVELS) == pytest.approx((2e-9, 1.5))
    assert largest_current([1.5, 0.9, 0.3], [0.5e-9, 1e-9, 2e-9], LEVELS) == pytest.approx((2e-9, 0.3))


def test_short_or_shifted_sweep_fails():
    with pytest.raises(MeasureError):
        largest_current([0.3, 0.9], [1e-9, 2e-9], LEVELS)
    with pytest.raises(MeasureError):
        largest_current([0.3, 0.9, 1.4], [1e-9, 2e-9, 3e-9], LEVELS)
    with pytest.raises(MeasureError):
        largest_current([0.3, 0.9, 1.5, 1.5], [1e-9, 2e-9, 3e-9, 3e-9], LEVELS)
    with pytest.raises(MeasureError):
        largest_current([], [], LEVELS)


def test_unequal_or_bad_values_fail():
    with pytest.raises(MeasureError):
        largest_current([0.3, 0.9, 1.5], [1e-9, 2e-9], LEVELS)
    with pytest.raises(MeasureError):
        largest_current([0.3, 0.9, 1.5], [1e-9, float("nan"), 2e-9], LEVELS)


def test_missing_or_garbled_file_fails():
    with pytest.raises(MeasureError):
        sweep("pin_missing.txt")
    with pytest.raises(MeasureError):
        sweep("pin_garbled.txt")
