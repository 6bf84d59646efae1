# ----------------------------------------------------------------------------
# test_intermod.py    multi-tone phasors and intercept
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure.intermod import (envelope_intercept, intercept_amplitude, limiting_stage, phasors,
                              power_dbm, product_slope, real_intercept, worst_intercept)
from measure.wave import MeasureError


def test_phasors_known():
    time = np.arange(0, 20e-6, 20e-9)
    value = (0.5 * np.cos(2 * math.pi * 1e6 * time + 0.3) + 2e-4 * np.cos(2 * math.pi * 0.1e6 * time - 1.0)
             + 0.7)
    low, high, product = phasors(time, value, [1e6, 1.9e6, 0.1e6], 0, time[-1])
    assert abs(low) == pytest.approx(0.5, rel=1e-6)
    assert np.angle(low) == pytest.approx(0.3, abs=1e-6)
    assert abs(high) < 1e-9
    assert abs(product) == pytest.approx(2e-4, rel=1e-4)
    assert np.angle(product) == pytest.approx(-1.0, abs=1e-3)


def test_phasors_reject_garbled_input():
    time = np.arange(0, 2e-6, 20e-9)
    with pytest.raises(MeasureError):
        phasors(time, np.zeros_like(time), [1e6, -1e6], 0, time[-1])
    with pytest.raises(MeasureError):
        phasors(time, np.zeros_like(time), [0.1e6], 0, time[-1])
    with pytest.raises(MeasureError):
        phasors(time, np.zeros(3), [1e6], 0, time[-1])


def test_power_dbm_known():
    # 0.2 V peak into 50 ohm is 0.4 mW
    assert power_dbm(0.2) == pytest.approx(10 * math.log10(0.4))
    with pytest.raises(MeasureError):
        power_dbm(0.0)


def test_intercept_of_a_cubic_envelope():
    # g x (1 - c |x|^2) with two tones of A: product c A^3, so A_ip^2 = 1 / c
    cubic, amplitude = 25.0, 0.01
    assert intercept_amplitude(amplitude, cubic * amplitude ** 3) == pytest.approx(envelope_intercept(cubic))
    assert envelope_intercept(25.0) == pytest.approx(0.2)
    assert real_intercept(25.0) == pytest.approx(math.sqrt(4 / 75))
    assert envelope_intercept(0.0) == math.inf


def test_product_slope():
    assert product_slope((0.01, 0.02), (1e-6, 8e-6)) == pytest.approx(3.0)
    assert product_slope((0.02, 0.01), (8e-6, 1e-6)) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        product_slope((0.01, 0.01), (1e-6, 8e-6))
    with pytest.raises(MeasureError):
        product_slope((0.01, 0.02), (0.0, 8e-6))


def test_limiting_stage_in_both_orders():
    name, total = limiting_stage({"lna": 0.3, "mixer": 0.1})
    assert name == "mixer"
    assert total == pytest.approx(1 / math.sqrt(1 / 0.09 + 1 / 0.01))
    assert limiting_stage({"mixer": 0.3, "lna": 0.1})[0] == "lna"
    assert limiting_stage({"lna": math.inf, "baseband": 0.2}) == ("baseband", pytest.approx(0.2))
    with pytest.raises(MeasureError):
        limiting_stage({})
    with pytest.raises(MeasureError):
        limiting_stage({"lna": 0.0})


def test_worst_intercept_refers_through_the_gain():
    # output gain 100 at the tones and 200 at the products
    gains = [200, 100, 100, 200]
    outputs = {"i": [200 * 1e-6, 100 * 1e-2, 100 * 1e-2, 200 * 1e-6]}
    intercept, tone_level, product = worst_intercept(outputs, {"i": gains})
    assert tone_level == pytest.approx(1e-2)
    assert product == pytest.approx(1e-6)
    assert intercept == pytest.approx(1e-2 * math.sqrt(1e4))


def test_worst_intercept_in_both_orders():
    gains = [1, 1, 1, 1]
    strong = [1e-6, 1e-2, 1e-2, 1e-6]
    weak = [4e-6, 1e-2, 1e-2, 1e-6]
    expected = intercept_amplitude(1e-2, 4e-6)
    for outputs in ({"i": strong, "q": weak}, {"i": weak, "q": strong}):
        assert worst_intercept(outputs, {"i": gains, "q": gains})[0] == pytest.approx(expected)
    # upper product worse than the lower
    assert worst_intercept({"i": weak[::-1]}, {"i": gains})[0] == pytest.approx(expected)


def test_worst_intercept_rejects_garbled_input():
    with pytest.raises(MeasureError):
        worst_intercept({"i": [1e-6, 1e-2, 1e-2]}, {"i": [1, 1, 1]})
    with pytest.raises(MeasureError):
        worst_intercept({"i": [1e-6, 1e-2, 1e-2, 1e-6]}, {"q": [1, 1, 1, 1]})
    with pytest.raises(MeasureError):
        worst_intercept({"i": [1e-6, 1e-2, 1e-2, 1e-6]}, {"i": [1, 0, 1, 1]})
    with pytest.raises(MeasureError):
        worst_intercept({"i": [0.0, 1e-2, 1e-2, 1e-6]}, {"i": [1, 1, 1, 1]})
