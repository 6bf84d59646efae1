# ----------------------------------------------------------------------------
# test_modelfit.py    model parameters from block runs
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure.modelfit import (approach, detector_law, envelope_cubic, level_beside_tone, odd_cubic, one_pole,
                              parameter_lines, pole_hz, tuning_table)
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
        pole_hz(1.0, 1.0, 20e6, (5e6, 100e6))
    with pytest.raises(MeasureError):
        pole_hz(0.0, 1.0, 100e3)


def test_pole_outside_its_span_fails_on_both_sides():
    span = (5e6, 100e6)
    assert pole_hz(1.0, one_pole(20e6, 26.7e6), 20e6, span) == pytest.approx(26.7e6, rel=1e-9)
    with pytest.raises(MeasureError):
        pole_hz(1.0, one_pole(20e6, 3e6), 20e6, span)
    with pytest.raises(MeasureError):
        pole_hz(1.0, one_pole(20e6, 300e6), 20e6, span)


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


def carrier_step(tau, final, start=100e-9, stop=450e-9):
    # an exponential approach with a 418 MHz ripple on it, 50 ps a point
    time = np.arange(0, stop, 50e-12)
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, value + 0.002 * final * np.sin(2 * math.pi * 418e6 * time)


def test_approach_gives_back_a_known_exponential():
    for tau, final in ((110e-9, 3.0e-3), (70e-9, -44e-3)):
        time, value = carrier_step(tau, final)
        settled, fitted = approach(time, value, 160e-9, 450e-9, 2 / 418e6)
        assert settled == pytest.approx(final, rel=0.01)
        assert fitted == pytest.approx(tau, rel=0.01)


def test_approach_fails_while_still_rising():
    # a ramp, and an exponential far slower than the window, both rise at its end
    time = np.arange(0, 450e-9, 50e-12)
    with pytest.raises(MeasureError, match="without settling"):
        approach(time, np.clip(time - 100e-9, 0, None) * 1e5, 160e-9, 450e-9, 2 / 418e6)
    time, value = carrier_step(400e-9, 3e-3)
    with pytest.raises(MeasureError, match="time constants"):
        approach(time, value, 160e-9, 450e-9, 2 / 418e6)


def test_approach_fails_off_an_exponential():
    # a ringing approach settles within the window but is no exponential
    time = np.arange(0, 450e-9, 50e-12)
    since = np.clip(time - 100e-9, 0, None)
    value = 3e-3 * (1 - np.exp(-since / 60e-9) * np.cos(2 * math.pi * since / 150e-9))
    with pytest.raises(MeasureError, match="leaves one exponential"):
        approach(time, value, 160e-9, 450e-9, 2 / 418e6)


def test_approach_rejects_garbled_input():
    time, value = carrier_step(110e-9, 3e-3)
    with pytest.raises(MeasureError):
        approach(time, value[:-1], 160e-9, 450e-9, 2 / 418e6)
    with pytest.raises(MeasureError):
        approach(time, np.where(time > 300e-9, np.nan, value), 160e-9, 450e-9, 2 / 418e6)
    with pytest.raises(MeasureError):
        approach(time, np.zeros_like(time), 160e-9, 450e-9, 2 / 418e6)
    with pytest.raises(MeasureError):
        approach(time, value, 500e-9, 900e-9, 2 / 418e6)


def test_tuning_table_known():
    controls = np.round(np.arange(0.3, 1.51, 0.1), 6)
    curve = [(v, 150e6 + 200e6 * (v - 0.3) + 30e6 * (v - 0.3) ** 2) for v in controls]
    table = tuning_table(curve, 0.3, 0.1, 13)
    assert len(table) == 13
    assert table[0] == pytest.approx(150e6, rel=1e-12)
    assert table[4] == pytest.approx(150e6 + 80e6 + 4.8e6, rel=1e-12)
    assert table[-1] == pytest.approx(150e6 + 240e6 + 43.2e6, rel=1e-12)


def test_tuning_table_rejects_garbled_curves():
    controls = np.round(np.arange(0.3, 1.51, 0.1), 6)
    rising = [(v, 150e6 + 200e6 * v) for v in controls]
    with pytest.raises(MeasureError):
        tuning_table(rising[:12], 0.3, 0.1, 13)
    with pytest.raises(MeasureError):
        tuning_table([(v + 0.05, f) for v, f in rising], 0.3, 0.1, 13)
    with pytest.raises(MeasureError):
        tuning_table(rising[::-1], 0.3, 0.1, 13)
    with pytest.raises(MeasureError):
        tuning_table([(v, 300e6 - 100e6 * v) for v in controls], 0.3, 0.1, 13)
    with pytest.raises(MeasureError):
        tuning_table(rising[:12] + [(1.5, float("nan"))], 0.3, 0.1, 13)


def test_parameter_lines():
    text = parameter_lines({"LNA_GAIN": 8.5, "MIXER_POLE_HZ": 2.7e7})
    assert text == "defparam tones.dut.LNA_GAIN = 8.5;\ndefparam tones.dut.MIXER_POLE_HZ = 27000000;\n"
    with pytest.raises(MeasureError):
        parameter_lines({"LNA_GAIN": float("nan")})


def test_level_beside_tone():
    # 40 uV of offset under a 24 mV tone at 4.7 MHz, on uneven steps
    generator = np.random.default_rng(5)
    time = np.sort(np.concatenate([np.linspace(0, 700e-9, 7001), generator.uniform(190e-9, 260e-9, 9000)]))
    value = 40e-6 + 24e-3 * np.cos(2 * math.pi * 4.7e6 * time + 0.4)
    stop = 190e-9 + 2 / 4.7e6
    assert level_beside_tone(time, value, 4.7e6, 190e-9, stop) == pytest.approx(40e-6, abs=0.5e-6)
    # a plain mean over the same uneven samples is thrown off by the tone
    keep = (time >= 190e-9) & (time <= stop)
    assert abs(np.mean(value[keep]) - 40e-6) > 100e-6
    assert level_beside_tone(time, -value, 4.7e6, 190e-9, stop) == pytest.approx(-40e-6, abs=0.5e-6)


def test_level_beside_tone_refuses_short_windows():
    time = np.linspace(0, 700e-9, 7001)
    value = 1e-3 + np.cos(2 * math.pi * 4.7e6 * time)
    with pytest.raises(MeasureError):
        level_beside_tone(time, value, 4.7e6, 190e-9, 300e-9)
    with pytest.raises(MeasureError):
        level_beside_tone(time, value, 4.7e6, 190e-9, 900e-9)
