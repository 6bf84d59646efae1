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
    controls, frequencies = _checked_curve(curve)
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasureError(
            f"{target / 1e6:.2f} MHz lies outside the tuning range "
            f"{frequencies[0] / 1e6:.2f} to {frequencies[-1] / 1e6:.2f} MHz")
    return float(np.interp(target, frequencies, controls))


def _checked_curve(curve):
    if len(curve) < 2:
        raise MeasureError("tuning curve has fewer than two points")
    controls = np.array([point[0] for point in curve], dtype=float)
    frequencies = np.array([point[1] for point in curve], dtype=float)
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(frequencies))):
        raise MeasureError("tuning curve holds a value that is not finite")
    if np.any(np.diff(controls) <= 0):
        raise MeasureError("control steps do not rise")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("tuning curve is not monotonic")
    return controls, frequencies


def monotone_slopes(controls, frequencies):
    """Slopes at the points of a rising curve, by Fritsch and Carlson.

    A cubic Hermite curve through the points with these slopes rises
    everywhere and does not overshoot at a knee.
    """
    steps = np.diff(controls)
    secants = np.diff(frequencies) / steps
    slopes = np.empty_like(frequencies)
    if len(secants) == 1:
        slopes[:] = secants[0]
        return slopes

    # interior points: weighted harmonic mean of the two secants
    first, second = steps[:-1], steps[1:]
    weight_left, weight_right = 2 * second + first, second + 2 * first
    slopes[1:-1] = (weight_left + weight_right) / (weight_left / secants[:-1] + weight_right / secants[1:])

    # ends: three-point form, kept rising and within three secants
    for end, step_near, step_far, near, far in ((0, steps[0], steps[1], secants[0], secants[1]),
                                                (-1, steps[-1], steps[-2], secants[-1], secants[-2])):
        slope = ((2 * step_near + step_far) * near - step_near * far) / (step_near + step_far)
        slopes[end] = min(max(slope, 0.0), 3 * near)
    return slopes


def _hermite(controls, frequencies, slopes, index, vctrl):
    """Frequency and slope of the Hermite segment `index` at vctrl."""
    width = controls[index + 1] - controls[index]
    s = (vctrl - controls[index]) / width
    f0, f1 = frequencies[index], frequencies[index + 1]
    d0, d1 = slopes[index] * width, slopes[index + 1] * width
    value = ((2 * s ** 3 - 3 * s ** 2 + 1) * f0 + (s ** 3 - 2 * s ** 2 + s) * d0
             + (-2 * s ** 3 + 3 * s ** 2) * f1 + (s ** 3 - s ** 2) * d1)
    rate = ((6 * s ** 2 - 6 * s) * f0 + (3 * s ** 2 - 4 * s + 1) * d0
            + (-6 * s ** 2 + 6 * s) * f1 + (3 * s ** 2 - 2 * s) * d1) / width
    return value, rate


def control_and_gain(curve, target):
    """vctrl for the target frequency and the tuning gain there, in Hz/V.

    The points are joined by a monotone cubic, which follows a knee or a
    flat end of any rising curve better than straight lines do. A target
    outside the curve fails because the channel cannot be reached.
    """
    controls, frequencies = _checked_curve(curve)
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasureError(
            f"{target / 1e6:.2f} MHz lies outside the tuning range "
            f"{frequencies[0] / 1e6:.2f} to {frequencies[-1] / 1e6:.2f} MHz")
    slopes = monotone_slopes(controls, frequencies)
    index = min(int(np.searchsorted(frequencies, target, side="right")) - 1, len(controls) - 2)

    # bisection, since each segment rises
    low, high = controls[index], controls[index + 1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if _hermite(controls, frequencies, slopes, index, middle)[0] < target:
            low = middle
        else:
            high = middle
    vctrl = 0.5 * (low + high)
    gain = _hermite(controls, frequencies, slopes, index, vctrl)[1]
    if not (np.isfinite(gain) and gain > 0):
        # a flat end point leaves no slope, so the segment's secant stands in
        gain = (frequencies[index + 1] - frequencies[index]) / (controls[index + 1] - controls[index])
    return float(vctrl), float(gain)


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


def settled_control(trials, target, slope, aim, trust):
    """Next control from the settled runs so far, and whether it is final.

    A run within aim of the target keeps its own control, because the
    receiver transient repeats that run exactly up to its LO window. A
    run within trust is corrected once more and the result is final,
    while a larger miss is corrected and needs another settled run.
    """
    if not 0 < aim <= trust:
        raise MeasureError(f"aim {aim!r} and trust {trust!r} are not 0 < aim <= trust")
    if not trials:
        raise MeasureError("no settled run to start from")
    vctrl, lo_frequency = trials[-1]
    if not (np.isfinite(vctrl) and np.isfinite(lo_frequency)):
        raise MeasureError("a settled run is not a finite number")
    miss = abs(lo_frequency - target)
    if miss <= aim:
        return float(vctrl), True
    return float(corrected_control(trials, target, slope)), miss <= trust
