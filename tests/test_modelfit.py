# ----------------------------------------------------------------------------
# test_modelfit.py    model parameters from block runs
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure.modelfit import (detector_law, envelope_cubic, odd_cubic, one_pole, parameter_lines,
                              pole_hz, settle_time, tuning_fit)
from measure.wave import MeasureError


def test_envelope_cubic_known():
    amplitudes = np.array([1e-3, 20e-3, 40e-3])
    gains = 8.0 * (1 - 30.0 * amplitudes ** 2)
    small, cubic = envelope_cubic(amplitudes, gains)
    assert small == pytest.approx(8.0, rel=1e-9)
    assert cubic == pytest.approx(30.0, rel=1e-6)


def test_envelope_cubic_sign_follows_expansion():
    amplitudes = np.array([1e-3, 40e-3])
    _, cubic = envelope_cubic(amplitudes, 8.0 * (1 + 30.0 * amplitudes ** 2))
    assert cubic == pytest.approx(-30.0, rel=1e-6)


def test_envelope_cubic_needs_two_levels():
    with pytest.raises(MeasureError):
        envelope_cubic([1e-3, 1e-3], [8.0, 7.9])
    with pytest.raises(MeasureError):
        envelope_cubic([1e-3, float("nan")], [8.0, 7.9])
    with pytest.raises(MeasureError):
        envelope_cubic([1e-3, 2e-3], [8.0])


def test_odd_cubic_known_with_even_term():
    x = np.linspace(-0.2, 0.2, 41)
    # a common-mode shift of the single-ended sweep shows as an even term
    y = 9.0 * (x - 20.0 * x ** 3) + 0.3 * x ** 2 + 0.05
    gain, cubic = odd_cubic(x, y)
    assert gain == pytest.approx(9.0, rel=1e-3)
    assert cubic == pytest.approx(20.0, rel=1e-2)


def test_odd_cubic_tanh_is_one_third():
    x = np.linspace(-0.3, 0.3, 61)
    gain, cubic = odd_cubic(x, 2.0 * np.tanh(x / 0.1), drop=0.03)
    assert gain == pytest.approx(20.0, rel=0.01)
    # tanh(u) = u - u^3 / 3, so c = 1 / (3 * 0.1^2)
    assert cubic == pytest.approx(1 / 0.03, rel=0.1)


def test_odd_cubic_rejects_garbled_sweeps():
    with pytest.raises(MeasureError):
        odd_cubic([0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6], np.arange(7.0))
    with pytest.raises(MeasureError):
        odd_cubic(np.linspace(-1, 1, 5), np.linspace(-1, 1, 5))
    with pytest.raises(MeasureError):
        odd_cubic(np.linspace(-0.1, 1, 12), np.linspace(-0.1, 1, 12))
    with pytest.raises(MeasureError):
        odd_cubic(np.linspace(-1, 1, 11), np.zeros(11))


def test_pole_known():
    pole = 200e3
    low = 8.0
    high = low * one_pole(100e3, pole)
    assert pole_hz(low, high, 100e3) == pytest.approx(pole, rel=1e-9)
    assert one_pole(200e3, 200e3) == pytest.approx(1 / math.sqrt(2))


def test_pole_needs_falling_gain():
    with pytest.raises(MeasureError):
        pole_hz(1.0, 2.0, 100e3)
    with pytest.raises(MeasureError):
        pole_hz(0.0, 1.0, 100e3)


def test_detector_law_known_in_both_orders():
    slope, knee = 1.2, 0.35

    def reading(amplitude):
        return slope * amplitude ** 2 / (amplitude + knee)

    fitted = detector_law(0.024, reading(0.024), 0.14, reading(0.14))
    assert fitted == pytest.approx((slope, knee), rel=1e-9)
    with pytest.raises(MeasureError):
        detector_law(0.14, reading(0.14), 0.024, reading(0.024))


def test_detector_law_rejects_exchanged_outputs():
    # pk_out and pk_ref exchanged read negative
    with pytest.raises(MeasureError):
        detector_law(0.024, -0.002, 0.14, -0.046)


def test_settle_time_known():
    time = np.linspace(0, 500e-9, 5001)
    value = np.where(time < 100e-9, 0.0, 1 - np.exp(-(time - 100e-9) / 60e-9))
    assert settle_time(time, value, 100e-9, 500e-9) == pytest.approx(60e-9, rel=0.02)
    with pytest.raises(MeasureError):
        settle_time(time, np.zeros_like(time), 100e-9, 500e-9)


def test_tuning_fit_known():
    controls = np.arange(0.3, 1.51, 0.1)
    curve = [(v, 150e6 + 200e6 * (v - 0.3) + 30e6 * (v - 0.3) ** 2) for v in controls]
    centre, slope, curvature = tuning_fit(curve, 0.7)
    assert centre == pytest.approx(150e6 + 200e6 * 0.4 + 30e6 * 0.16, rel=1e-9)
    assert slope == pytest.approx(200e6 + 2 * 30e6 * 0.4, rel=1e-9)
    assert curvature == pytest.approx(30e6, rel=1e-6)


def test_tuning_fit_rejects_falling_curve():
    curve = [(v, 300e6 - 100e6 * v) for v in (0.3, 0.4, 0.5, 0.6)]
    with pytest.raises(MeasureError):
        tuning_fit(curve, 0.45)
    with pytest.raises(MeasureError):
        tuning_fit(curve[:2], 0.35)


def test_parameter_lines():
    text = parameter_lines({"LNA_GAIN": 8.5, "MIXER_POLE_HZ": 2.7e7})
    assert text == "defparam tones.dut.LNA_GAIN = 8.5;\ndefparam tones.dut.MIXER_POLE_HZ = 27000000;\n"
    with pytest.raises(MeasureError):
        parameter_lines({"LNA_GAIN": float("nan")})
