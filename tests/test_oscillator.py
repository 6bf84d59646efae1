# ----------------------------------------------------------------------------
# test_oscillator.py    start-up, frequency and LO shape measurements
# ----------------------------------------------------------------------------

import os

import numpy as np
import pytest

from measure.oscillator import band_gain, crossings, cycle_mean, frequency, shape, start_time, worst_shape
from measure.wave import MeasureError, column, read_table

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
F0 = 200e6
T = np.arange(0, 200e-9, 5e-12)


def sine(amplitude=0.6, offset=0.6, phase=0.0):
    return offset + amplitude * np.sin(2 * np.pi * F0 * T + phase)


def trapezoid(rise_deg, fall_deg, top_deg, low=0.0, high=1.2):
    """Periodic trapezoid with straight edges of the given widths."""
    degrees = (T * F0 * 360.0) % 360.0
    bottom = 360.0 - rise_deg - top_deg - fall_deg
    v = np.full_like(T, low)
    rising = degrees < rise_deg
    v[rising] = low + (high - low) * degrees[rising] / rise_deg
    flat = (degrees >= rise_deg) & (degrees < rise_deg + top_deg)
    v[flat] = high
    falling = (degrees >= rise_deg + top_deg) & (degrees < 360.0 - bottom)
    v[falling] = high - (high - low) * (degrees[falling] - rise_deg - top_deg) / fall_deg
    return v


# ----------------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------------

def test_frequency_of_a_sine():
    assert frequency(T, sine()) == pytest.approx(F0, rel=1e-4)


def test_crossings_keep_their_direction():
    up = crossings(T, sine(offset=0.0), 0.0, rising=True)
    down = crossings(T, sine(offset=0.0), 0.0, rising=False)
    assert up[0] == pytest.approx(5e-9, rel=1e-3)
    assert down[0] == pytest.approx(2.5e-9, rel=1e-3)


def test_flat_signal_has_no_frequency():
    with pytest.raises(MeasureError):
        frequency(T, np.full_like(T, 0.6))


def test_cycle_mean_uses_whole_cycles():
    # 2.5 cycles of a sine on 0.7 mA, where a plain mean reads 0.7 + 0.3 / (2.5 pi) mA
    keep = T < 2.5 / F0
    reference = sine(offset=0.0)[keep]
    current = 0.7e-3 + 0.3e-3 * np.sin(2 * np.pi * F0 * T[keep])
    assert np.mean(current) == pytest.approx(0.7382e-3, abs=5e-6)
    assert cycle_mean(T[keep], current, reference) == pytest.approx(0.7e-3, rel=1e-3)


def test_cycle_mean_without_a_cycle_fails():
    with pytest.raises(MeasureError):
        cycle_mean(T, np.full_like(T, 0.7e-3), np.full_like(T, 0.6))
    with pytest.raises(MeasureError):
        cycle_mean(T, np.full_like(T, 0.7e-3)[:-1], sine(offset=0.0))


# ----------------------------------------------------------------------------
# Shape
# ----------------------------------------------------------------------------

def test_sine_top_and_edge():
    result = shape(T, sine(amplitude=0.6))
    # within 50 mV of a 0.6 V peak: 2 acos(1 - 0.05 / 0.6)
    assert result["top_deg"] == pytest.approx(2 * np.degrees(np.arccos(1 - 0.05 / 0.6)), abs=0.5)
    # 10 to 90 percent: 2 asin(0.8)
    assert result["rise_deg"] == pytest.approx(2 * np.degrees(np.arcsin(0.8)), abs=0.5)
    assert result["fall_deg"] == pytest.approx(2 * np.degrees(np.arcsin(0.8)), abs=0.5)
    assert result["high"] == pytest.approx(1.2, abs=1e-3)
    assert result["frequency"] == pytest.approx(F0, rel=1e-4)


def test_clipped_sine_top():
    # clipped at 0.6 sin = 0.5, so the top spans 180 - 2 asin(5/6) plus the 50 mV band
    v = np.minimum(sine(amplitude=0.6, offset=0.0), 0.5)
    result = shape(T, v)
    expected = 2 * np.degrees(np.arccos(0.45 / 0.6))
    assert result["top_deg"] == pytest.approx(expected, abs=0.5)
    assert result["high"] == pytest.approx(0.5, abs=1e-6)


def test_unequal_edges_are_not_swapped():
    result = shape(T, trapezoid(rise_deg=100, fall_deg=50, top_deg=40))
    assert result["rise_deg"] == pytest.approx(80, abs=0.5)
    assert result["fall_deg"] == pytest.approx(40, abs=0.5)
    assert result["top_deg"] == pytest.approx(40 + 0.05 / 1.2 * 150, abs=0.5)


def test_worst_shape_in_both_orders():
    wide = shape(T, trapezoid(rise_deg=100, fall_deg=100, top_deg=70, high=1.3))
    steep = shape(T, trapezoid(rise_deg=60, fall_deg=120, top_deg=20, high=1.1))
    for order in ([wide, steep], [steep, wide]):
        worst = worst_shape(order)
        assert worst["top_deg"] == pytest.approx(wide["top_deg"])
        assert worst["edge_deg"] == pytest.approx(48, abs=0.5)
        assert worst["high"] == pytest.approx(1.1, abs=1e-6)


def test_too_small_swing_fails():
    with pytest.raises(MeasureError):
        shape(T, sine(amplitude=0.02))


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def ramped(start, rise=20e-9, amplitude=1.0):
    envelope = np.clip((T - start) / rise, 0.0, 1.0) * amplitude
    return envelope * np.sin(2 * np.pi * F0 * T + 0.3)


def test_start_of_a_ramped_envelope():
    # 80 percent of a 20 ns envelope ramp is 16 ns after it begins
    assert start_time(T, ramped(40e-9)) == pytest.approx(56e-9, abs=1.5e-9)
    assert start_time(T, ramped(40e-9), origin=10e-9) == pytest.approx(46e-9, abs=1.5e-9)


def test_start_ignores_an_early_burst():
    v = ramped(60e-9)
    burst = (T > 10e-9) & (T < 20e-9)
    v[burst] = np.sin(2 * np.pi * F0 * T[burst])
    assert start_time(T, v) == pytest.approx(76e-9, abs=1.5e-9)


def test_never_starting_ring_fails():
    rng = np.random.default_rng(1)
    with pytest.raises(MeasureError):
        start_time(T, 1e-4 * rng.standard_normal(len(T)))


def test_late_start_fails():
    with pytest.raises(MeasureError):
        start_time(T, ramped(170e-9))


def test_decaying_oscillation_fails():
    with pytest.raises(MeasureError):
        start_time(T, np.exp(-T / 20e-9) * np.sin(2 * np.pi * F0 * T))


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_written_table_gives_frequency():
    table = read_table(os.path.join(CASES, "oscillator_sine.txt"))
    t = column(table, "time")
    assert frequency(t, column(table, "v(lo0)") - column(table, "v(lo4)"), level=0.0) == pytest.approx(
        250e6, rel=1e-3)


def test_missing_file_fails():
    with pytest.raises(MeasureError):
        read_table(os.path.join(CASES, "oscillator_absent.txt"))


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        read_table(os.path.join(CASES, "oscillator_garbled.txt"))


def test_unequal_lengths_fail():
    with pytest.raises(MeasureError):
        shape(T, sine()[:-1])


def test_nan_fails():
    v = sine()
    v[100] = np.nan
    with pytest.raises(MeasureError):
        shape(T, v)


# ----------------------------------------------------------------------------
# Gain across the band
# ----------------------------------------------------------------------------

STEPS = np.round(np.arange(0.3, 1.51, 0.1), 2)


def test_band_gain_of_a_straight_curve():
    assert band_gain(STEPS, 100.0 + 150.0 * STEPS, 201, 217) == pytest.approx(150.0, rel=1e-9)


def curve_through_band(before, after):
    """Curve at 209 MHz on step 6, with the given slopes into and out of it
    and 50 MHz/V elsewhere."""
    curve = np.empty(len(STEPS))
    curve[6] = 209.0
    curve[5] = curve[6] - 0.1 * before
    curve[7] = curve[6] + 0.1 * after
    for k in range(4, -1, -1):
        curve[k] = curve[k + 1] - 5.0
    for k in range(8, len(STEPS)):
        curve[k] = curve[k - 1] + 5.0
    return curve


def test_band_gain_takes_the_steeper_step_in_either_order():
    assert band_gain(STEPS, curve_through_band(100.0, 300.0), 201, 217) == pytest.approx(300.0, rel=1e-9)
    assert band_gain(STEPS, curve_through_band(300.0, 100.0), 201, 217) == pytest.approx(300.0, rel=1e-9)


def test_band_gain_ignores_steps_outside_the_band():
    curve = np.where(STEPS < 0.75, 150.0 + 100.0 * STEPS, 150.0 + 100.0 * STEPS + 400.0 * (STEPS - 0.75))
    assert band_gain(STEPS, curve, 201, 217) == pytest.approx(100.0, rel=1e-9)


def test_band_gain_fails_when_the_band_is_missed():
    with pytest.raises(MeasureError):
        band_gain(STEPS, 100.0 + 50.0 * STEPS, 201, 217)


def test_band_gain_fails_on_a_falling_curve():
    with pytest.raises(MeasureError):
        band_gain(STEPS, 400.0 - 150.0 * STEPS, 201, 217)


def test_band_gain_fails_on_garbled_input():
    curve = 100.0 + 150.0 * STEPS
    with pytest.raises(MeasureError):
        band_gain(STEPS[:-1], curve, 201, 217)
    with pytest.raises(MeasureError):
        band_gain(STEPS, np.where(STEPS > 0.6, np.nan, curve), 201, 217)
    with pytest.raises(MeasureError):
        band_gain(STEPS[::-1], curve, 201, 217)
