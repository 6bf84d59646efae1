# ----------------------------------------------------------------------------
# test_baseband.py    baseband linear swing
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure.baseband import linear_swing
from measure.wave import MeasureError


def compression_point():
    """u where tanh(u) / u is 1 dB below one, by bisection."""
    low, high = 0.1, 2.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if math.tanh(middle) / middle > 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    return low


def test_tanh_pair_known_swing():
    # out = A tanh(x / a): gain A / a, 1 dB down at x = u a, output A tanh(u)
    sweep = np.linspace(-0.4, 0.4, 801)
    output = 0.9 * np.tanh(sweep / 0.1) + 0.02
    expected = 0.9 * math.tanh(compression_point())
    assert linear_swing(sweep, output) == pytest.approx(expected, rel=5e-3)


def test_inverting_gain_same_swing():
    sweep = np.linspace(-0.4, 0.4, 801)
    assert linear_swing(sweep, -0.9 * np.tanh(sweep / 0.1)) == pytest.approx(
        linear_swing(sweep, 0.9 * np.tanh(sweep / 0.1)), rel=1e-9)


def test_smaller_side_in_both_orders():
    sweep = np.linspace(-0.4, 0.4, 801)
    wide = 0.9 * np.tanh(sweep / 0.1)
    narrow = 0.45 * np.tanh(sweep / 0.05)
    positive_short = np.where(sweep > 0, narrow, wide)
    negative_short = np.where(sweep < 0, narrow, wide)
    expected = 0.45 * math.tanh(compression_point())
    # the gain at zero is the mean of both sides, so allow a few percent
    assert linear_swing(sweep, positive_short) == pytest.approx(expected, rel=0.1)
    assert linear_swing(sweep, negative_short) == pytest.approx(expected, rel=0.1)
    assert linear_swing(sweep, positive_short) < 0.6 * 0.9 * math.tanh(compression_point())
    assert linear_swing(sweep, negative_short) < 0.6 * 0.9 * math.tanh(compression_point())


def test_linear_output_fails():
    sweep = np.linspace(-0.4, 0.4, 81)
    with pytest.raises(MeasureError):
        linear_swing(sweep, 3 * sweep)


def test_garbled_sweep_fails():
    with pytest.raises(MeasureError):
        linear_swing([0.1, 0.2, 0.3, 0.4, 0.5], [1, 2, 3, 4, 5])
    with pytest.raises(MeasureError):
        linear_swing([-0.2, -0.1, 0.0, 0.1], [1, 2, 3])
    with pytest.raises(MeasureError):
        linear_swing([-0.2, 0.1, 0.0, 0.1, 0.2], [1, 2, 3, 4, 5])
