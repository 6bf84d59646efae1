# ----------------------------------------------------------------------------
# test_search.py    VCO control search and channel check
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure.lo import adjacent_crossings, frequency, levels
from measure.search import (check_channel, control_and_gain, control_for, corrected_control, local_slope,
                            monotone_slopes, settled_control, tuning_curve)
from measure.wave import MeasureError


def stepped(frequencies, length=100e-9, points_per_step=20000):
    time, value, steps, phase = [], [], [], 0.0
    for index, (vctrl, freq) in enumerate(frequencies):
        start = index * length
        t = np.linspace(start, start + length, points_per_step, endpoint=False)
        time.append(t)
        value.append(np.sin(phase + 2 * math.pi * freq * (t - start)))
        phase += 2 * math.pi * freq * length
        steps.append((vctrl, start, t[-1]))
    return np.concatenate(time), np.concatenate(value), steps


def test_frequency_known():
    time = np.linspace(0, 100e-9, 50001)
    assert frequency(time, np.sin(2 * math.pi * 209e6 * time), 0, 100e-9) == pytest.approx(209e6, rel=1e-4)


def test_tuning_curve_and_interpolation():
    time, value, steps = stepped([(0.3, 140e6), (0.9, 220e6), (1.5, 310e6)])
    curve = tuning_curve(time, value, steps, settle=10e-9)
    assert [round(f / 1e6, 1) for _, f in curve] == [140.0, 220.0, 310.0]
    # 201 MHz lies 61/80 of the way from 0.3 V to 0.9 V
    assert control_for(curve, 201e6) == pytest.approx(0.3 + 0.6 * 61 / 80, abs=2e-3)


def test_unreachable_channel_fails():
    curve = [(0.3, 150e6), (0.9, 190e6), (1.5, 212e6)]
    with pytest.raises(MeasureError):
        control_for(curve, 217e6)
    with pytest.raises(MeasureError):
        control_for([(0.3, 205e6), (1.5, 300e6)], 201e6)


def test_dead_step_fails():
    time, value, steps = stepped([(0.3, 140e6), (0.9, 220e6)])
    value[time < 100e-9] = 0.0
    with pytest.raises(MeasureError):
        tuning_curve(time, value, steps, settle=10e-9)


def test_non_monotonic_curve_fails():
    with pytest.raises(MeasureError):
        control_for([(0.3, 200e6), (0.9, 190e6), (1.5, 230e6)], 210e6)


def test_channel_check():
    assert check_channel(0.8, 209.2e6, 418e6, 0.3, 1.5) == pytest.approx(0.4e6)
    with pytest.raises(MeasureError):
        check_channel(0.8, 209.6e6, 418e6, 0.3, 1.5)
    with pytest.raises(MeasureError):
        check_channel(0.8, 208.4e6, 418e6, 0.3, 1.5)
    with pytest.raises(MeasureError):
        check_channel(1.5, 209.0e6, 418e6, 0.3, 1.5)
    with pytest.raises(MeasureError):
        check_channel(0.3, 209.0e6, 418e6, 0.3, 1.5)


def eight_phases(time, frequency_hz, amplitude=0.5, middle=0.9):
    return [middle + amplitude * np.cos(2 * math.pi * frequency_hz * time - math.radians(45 * k))
            for k in range(8)]


def test_adjacent_crossing_level_and_slope():
    time = np.linspace(0, 50e-9, 200001)
    phases = eight_phases(time, 200e6)
    level, slope = adjacent_crossings(time, phases, 5e-9, 45e-9)
    # cosines 45 degrees apart meet at cos(22.5 deg) of their amplitude
    assert level == pytest.approx(0.9 + 0.5 * math.cos(math.radians(22.5)), abs=1e-3)
    # the difference of the two gates moves twice as fast as either gate
    expected = 2 * 0.5 * 2 * math.pi * 200e6 * math.sin(math.radians(22.5))
    assert slope == pytest.approx(expected, rel=1e-3)


def test_adjacent_crossing_needs_order():
    # phases in reverse order meet where lo k rises, which is another level
    time = np.linspace(0, 50e-9, 200001)
    phases = eight_phases(time, 200e6)[::-1]
    level, _ = adjacent_crossings(time, phases, 5e-9, 45e-9)
    assert level == pytest.approx(0.9 - 0.5 * math.cos(math.radians(22.5)), abs=1e-3)


def test_levels():
    time = np.linspace(0, 50e-9, 20001)
    phases = eight_phases(time, 200e6)
    phases[3] = phases[3] - 0.05
    high, low = levels(time, phases, 5e-9, 45e-9)
    assert high == pytest.approx(1.35, abs=1e-3)
    assert low == pytest.approx(0.4, abs=1e-3)
    with pytest.raises(MeasureError):
        levels(time, [np.full_like(time, 0.9)] * 8, 5e-9, 45e-9)


def test_local_slope():
    curve = [(0.3, 150e6), (0.9, 210e6), (1.5, 330e6)]
    assert local_slope(curve, 0.5) == pytest.approx(100e6)
    assert local_slope(curve, 1.2) == pytest.approx(200e6)
    with pytest.raises(MeasureError):
        local_slope(curve, 1.6)


def test_first_correction_uses_the_curve_slope():
    # 0.6735 V gave 204.31 MHz for a 209 MHz target at 250 MHz/V
    assert corrected_control([(0.6735, 204.31e6)], 209e6, 250e6) == pytest.approx(0.6735 + 4.69e6 / 250e6)


def test_later_corrections_use_the_secant():
    # a sample whose curve bends at the channel: 0.6735 V gave 204.31 MHz and
    # 0.6933 V gave 209.647 MHz, so the secant is 269.5 MHz/V
    trials = [(0.6735, 204.31e6), (0.6933, 209.647e6)]
    secant = (209.647e6 - 204.31e6) / (0.6933 - 0.6735)
    expected = 0.6933 - 0.647e6 / secant
    assert corrected_control(trials, 209e6, 500e6) == pytest.approx(expected, abs=1e-6)
    # the same two runs in the other order land on the same control
    assert corrected_control(trials[::-1], 209e6, 500e6) == pytest.approx(expected, abs=1e-6)


def test_falling_secant_keeps_the_curve_slope():
    trials = [(0.70, 210e6), (0.72, 209.5e6)]
    assert corrected_control(trials, 209e6, 300e6) == pytest.approx(0.72 - 0.5e6 / 300e6)


def test_correction_rejects_garbage():
    with pytest.raises(MeasureError):
        corrected_control([], 209e6, 300e6)
    with pytest.raises(MeasureError):
        corrected_control([(0.7, float("nan"))], 209e6, 300e6)
    with pytest.raises(MeasureError):
        corrected_control([(0.7, 210e6)], 209e6, -300e6)


def knee_curve(law, first=0.3, spacing=0.1, points=13):
    return [(first + spacing * index, law(first + spacing * index)) for index in range(points)]


def test_cubic_control_follows_a_knee():
    # a curve that is flat below 0.5 V and rises with (v - 0.5)^2 above it
    law = lambda v: 173e6 + 300e6 * max(v - 0.5, 0.0) ** 2 + 20e6 * v  # noqa: E731
    curve = knee_curve(law)
    exact = 0.5 + ((209e6 - 173e6 - 20e6 * 0.5) / 300e6 + 0.0) ** 0.5
    # refine the exact root of the quadratic with its linear term
    for _ in range(50):
        exact -= (law(exact) - 209e6) / (600e6 * (exact - 0.5) + 20e6)
    vctrl, gain = control_and_gain(curve, 209e6)
    assert vctrl == pytest.approx(exact, abs=1.5e-3)
    # the straight line between points is three times further off
    assert abs(control_for(curve, 209e6) - exact) > 2 * abs(vctrl - exact)
    assert gain == pytest.approx(600e6 * (exact - 0.5) + 20e6, rel=0.08)


def test_cubic_control_on_a_straight_curve():
    curve = knee_curve(lambda v: 150e6 * v + 74e6)
    vctrl, gain = control_and_gain(curve, 209e6)
    assert vctrl == pytest.approx(0.9, abs=1e-9)
    assert gain == pytest.approx(150e6, rel=1e-9)
    # half the gain gives twice the control step
    low = knee_curve(lambda v: 75e6 * v + 141.5e6)
    assert control_and_gain(low, 209e6)[0] == pytest.approx(0.9, abs=1e-9)
    assert control_and_gain(low, 209e6)[1] == pytest.approx(75e6, rel=1e-9)


def test_monotone_slopes_do_not_overshoot():
    controls = np.array([0.3, 0.4, 0.5, 0.6, 0.7])
    frequencies = np.array([173.0, 173.1, 173.2, 200.0, 226.0]) * 1e6
    slopes = monotone_slopes(controls, frequencies)
    secants = np.diff(frequencies) / np.diff(controls)
    assert np.all(slopes >= 0)
    # at the knee the harmonic mean stays near the flat side's secant
    assert slopes[2] < 3 * secants[1]
    assert slopes[3] == pytest.approx(2 / (1 / secants[2] + 1 / secants[3]), rel=1e-9)
    # the controls found in the flat part keep their order
    values = [control_and_gain(list(zip(controls, frequencies)), f)[0] for f in (173.05e6, 173.15e6, 180e6)]
    assert values == sorted(values)
    assert 0.4 < values[1] < 0.5


def test_cubic_control_refuses_bad_curves():
    with pytest.raises(MeasureError):
        control_and_gain([(0.3, 150e6), (0.9, 190e6), (1.5, 212e6)], 217e6)
    with pytest.raises(MeasureError):
        control_and_gain([(0.3, 200e6), (0.9, 190e6), (1.5, 230e6)], 210e6)
    with pytest.raises(MeasureError):
        control_and_gain([(0.3, 200e6)], 200e6)
    with pytest.raises(MeasureError):
        control_and_gain([(0.3, 190e6), (0.9, float("nan")), (1.5, 230e6)], 210e6)


def test_settled_run_on_channel_keeps_its_control():
    vctrl, final = settled_control([(0.6873, 209.05e6)], 209e6, 266e6, 0.125e6, 1e6)
    assert (vctrl, final) == (0.6873, True)


def test_settled_run_near_channel_is_corrected_once():
    # 0.6873 V settled at 209.236 MHz, 0.236 MHz high at 266 MHz/V
    vctrl, final = settled_control([(0.6873, 209.236e6)], 209e6, 266e6, 0.125e6, 1e6)
    assert final
    assert vctrl == pytest.approx(0.6873 - 0.236e6 / 266e6, abs=1e-9)
    # the same miss below the channel moves the control the other way
    vctrl, final = settled_control([(0.6873, 208.764e6)], 209e6, 266e6, 0.125e6, 1e6)
    assert final and vctrl == pytest.approx(0.6873 + 0.236e6 / 266e6, abs=1e-9)


def test_settled_run_far_off_needs_another():
    # a sample 4.7 MHz off at the VCO, as the search deck's own draw left it
    vctrl, final = settled_control([(0.70, 213.7e6)], 209e6, 250e6, 0.125e6, 1e6)
    assert not final
    assert vctrl == pytest.approx(0.70 - 4.7e6 / 250e6)
    # the second run uses the secant of the two
    trials = [(0.70, 213.7e6), (vctrl, 209.6e6)]
    secant = (213.7e6 - 209.6e6) / (0.70 - vctrl)
    vctrl_next, final = settled_control(trials, 209e6, 250e6, 0.125e6, 1e6)
    assert final and vctrl_next == pytest.approx(vctrl - 0.6e6 / secant, abs=1e-9)


def test_settled_control_refuses_garbage():
    with pytest.raises(MeasureError):
        settled_control([], 209e6, 250e6, 0.125e6, 1e6)
    with pytest.raises(MeasureError):
        settled_control([(0.7, float("inf"))], 209e6, 250e6, 0.125e6, 1e6)
    with pytest.raises(MeasureError):
        settled_control([(0.7, 210e6)], 209e6, 250e6, 1e6, 0.125e6)
    with pytest.raises(MeasureError):
        settled_control([(0.7, 212e6)], 209e6, 0.0, 0.125e6, 1e6)
