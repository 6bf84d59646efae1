# ----------------------------------------------------------------------------
# search.py    VCO control search and channel check
# ----------------------------------------------------------------------------

import numpy as np

from measure.lo import frequency
from measure.wave import MeasureError


def tuning_curve(time, difference, steps, settle, minimum_periods=2):
    """Frequency on each step of a stepped control transient.

    steps lists (vctrl, start, stop). Each step's first `settle` seconds
    are skipped. A step whose ring does not oscillate fails the search
    rather than leaving a gap that interpolation would bridge.
    """
    curve = []
    for vctrl, start, stop in steps:
        try:
            curve.append((vctrl, frequency(time, difference, start + settle, stop, minimum_periods)))
        except MeasureError as error:
            raise MeasureError(f"no oscillation at vctrl {vctrl:.3f} V: {error}") from None
    return curve


def control_for(curve, target):
    """vctrl that gives the target frequency, by linear interpolation.

    The curve must rise monotonically. A target outside the curve fails
    because the channel cannot be reached within the control range.
    """
    if len(curve) < 2:
        raise MeasureError("tuning curve has fewer than two points")
    controls = np.array([point[0] for point in curve])
    frequencies = np.array([point[1] for point in curve])
    if np.any(np.diff(controls) <= 0):
        raise MeasureError("control steps do not rise")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("tuning curve is not monotonic")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasureError(
            f"{target / 1e6:.2f} MHz lies outside the tuning range "
            f"{frequencies[0] / 1e6:.2f} to {frequencies[-1] / 1e6:.2f} MHz")
    return float(np.interp(target, frequencies, controls))


def local_slope(curve, vctrl):
    """Tuning slope of the search step that holds vctrl, in Hz/V."""
    for (low, f_low), (high, f_high) in zip(curve, curve[1:]):
        if low <= vctrl <= high:
            return (f_high - f_low) / (high - low)
    raise MeasureError(f"vctrl {vctrl:.3f} V lies outside the search")


def check_channel(vctrl, lo_frequency, channel, low, high, tolerance=1e6):
    """The run's final check: reached channel, control inside its range."""
    if not low < vctrl < high:
        raise MeasureError(f"vctrl {vctrl:.3f} V sits at a range limit ({low} to {high} V)")
    miss = abs(2 * lo_frequency - channel)
    if miss > tolerance:
        raise MeasureError(f"twice the VCO frequency misses the channel by {miss / 1e6:.2f} MHz")
    return miss


def corrected_control(trials, target, slope):
    """Next control voltage from the receiver runs made so far.

    trials holds (vctrl, LO frequency) of each run in order. After one run
    the search curve's local slope gives the step, and after two or more
    the secant through the last two runs does, which follows a knee of the
    tuning curve that the coarse search steps cut across.
    """
    if not trials:
        raise MeasureError("no receiver run to correct from")
    if any(not (np.isfinite(v) and np.isfinite(f)) for v, f in trials):
        raise MeasureError("a trial is not a finite number")
    vctrl, lo_frequency = trials[-1]
    if len(trials) >= 2 and vctrl != trials[-2][0]:
        secant = (lo_frequency - trials[-2][1]) / (vctrl - trials[-2][0])
        if secant > 0:
            slope = secant
    if not slope > 0:
        raise MeasureError(f"tuning slope {slope!r} is not positive")
    return vctrl - (lo_frequency - target) / slope
