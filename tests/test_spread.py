# ----------------------------------------------------------------------------
# test_spread.py    mismatch spread over samples
# ----------------------------------------------------------------------------

import math

import pytest

from measure.spread import spread
from measure.wave import MeasureError


def test_known_spread():
    result = spread([196.0, 198.0, 200.0, 202.0])
    # sample sigma over n - 1
    sigma = math.sqrt(20.0 / 3.0)
    assert result["count"] == 4
    assert result["mean"] == pytest.approx(199.0)
    assert result["sigma"] == pytest.approx(sigma)
    assert result["low"] == pytest.approx(199.0 - 3 * sigma)
    assert result["high"] == pytest.approx(199.0 + 3 * sigma)


def test_sigma_scales_with_the_spread():
    narrow = spread([90.0, 91.0, 92.0])
    wide = spread([89.0, 91.0, 93.0])
    assert wide["sigma"] == pytest.approx(2 * narrow["sigma"])
    assert narrow["sigma"] == pytest.approx(1.0)


def test_extremes_in_both_orders():
    for values in ([90.7, 93.2, 91.5], [91.5, 93.2, 90.7]):
        result = spread(values)
        assert result["least"] == pytest.approx(90.7)
        assert result["greatest"] == pytest.approx(93.2)


def test_bounds_straddle_the_mean():
    result = spread([-1.0, 1.0])
    assert result["low"] < result["mean"] < result["high"]
    assert result["low"] == pytest.approx(-3 * math.sqrt(2))


def test_too_few_or_bad_samples_fail():
    with pytest.raises(MeasureError):
        spread([201.0])
    with pytest.raises(MeasureError):
        spread([])
    with pytest.raises(MeasureError):
        spread([201.0, float("nan"), 199.0])
    with pytest.raises(MeasureError):
        spread([[201.0, 199.0]])
