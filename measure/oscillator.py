# ----------------------------------------------------------------------------
# oscillator.py    start-up, frequency and LO shape of a ring
# ----------------------------------------------------------------------------

import numpy as np

from measure.wave import MeasureError


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def _check(t, v, minimum=3):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and signal differ in shape")
    if len(t) < minimum:
        raise MeasureError("too few points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("nan or inf in a waveform")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level, rising=True):
    """Interpolated times where v passes level in one direction."""
    t, v = _check(t, v)
    below = v < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def window(t, v, start, stop=None):
    t, v = _check(t, v)
    keep = t >= start
    if stop is not None:
        keep &= t <= stop
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"no data between {start} and {stop}")
    return t[keep], v[keep]


# ----------------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------------

def frequency(t, v, level=None, cycles=3):
    """Mean frequency over whole cycles between rising crossings."""
    t, v = _check(t, v)
    if level is None:
        level = 0.5 * (v.max() + v.min())
    times = crossings(t, v, level)
    if len(times) < cycles + 1:
        raise MeasureError(f"only {len(times)} rising crossings, no oscillation")
    return (len(times) - 1) / (times[-1] - times[0])


def cycle_mean(t, v, reference, level=0.0):
    """Mean of v over the whole cycles of reference, from its first to its
    last rising crossing of level."""
    t, v = _check(t, v)
    _, reference = _check(t, reference)
    marks = crossings(t, reference, level)
    if len(marks) < 2:
        raise MeasureError("no whole cycle to average over")
    keep = (t > marks[0]) & (t < marks[-1])
    tc = np.concatenate(([marks[0]], t[keep], [marks[-1]]))
    vc = np.interp(tc, t, v)
    area = np.sum(0.5 * (vc[1:] + vc[:-1]) * np.diff(tc))
    return float(area / (marks[-1] - marks[0]))


def band_gain(controls, frequencies, low, high):
    """Steepest slope of a stepped tuning curve over the steps that cross
    the band from low to high, in frequency per unit of control."""
    controls, frequencies = _check(controls, frequencies, minimum=2)
    if not low < high:
        raise MeasureError("empty band")

    slopes = []
    for k in range(len(controls) - 1):
        bottom, top = sorted(frequencies[k:k + 2])
        if bottom <= high and top >= low:
            slopes.append((frequencies[k + 1] - frequencies[k]) / (controls[k + 1] - controls[k]))
    if not slopes:
        raise MeasureError("the tuning curve never crosses the band")
    if min(slopes) <= 0:
        raise MeasureError("the tuning curve falls within the band")
    return max(slopes)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def envelope(t, v):
    """Peak of |v| over each stretch between zero crossings."""
    t, v = _check(t, v)
    sign = v >= 0
    edges = np.nonzero(sign[:-1] != sign[1:])[0] + 1
    bounds = np.concatenate(([0], edges, [len(v)]))
    starts = bounds[:-1]
    peaks = np.array([np.abs(v[a:b]).max() for a, b in zip(bounds[:-1], bounds[1:])])
    return starts, peaks


def start_time(t, v, origin=0.0, fraction=0.8, final=0.3, min_amplitude=0.1, min_cycles=3):
    """Time from origin until |v| first reaches, and stays above, fraction of
    its final amplitude.

    v is a differential signal centred on zero. The final amplitude is the
    median half-cycle peak over the last `final` part of the run.
    """
    t, v = _check(t, v)
    tail_from = t[-1] - final * (t[-1] - t[0])
    starts, peaks = envelope(t, v)

    # whole half-cycles only, the last one may be cut
    in_tail = (t[starts] >= tail_from)[:-1]
    tail = peaks[:-1][in_tail]
    if len(tail) < 2 * min_cycles:
        raise MeasureError("no oscillation at the end of the run")
    amplitude = np.median(tail)
    if amplitude < min_amplitude:
        raise MeasureError(f"final amplitude {amplitude:.3g} below {min_amplitude}")

    threshold = fraction * amplitude
    low = np.nonzero(peaks[:-1] < threshold)[0]
    first = 0 if len(low) == 0 else low[-1] + 1
    if first >= len(peaks) - 1 or t[starts[first]] >= tail_from:
        raise MeasureError("oscillation does not settle within the run")

    # first sample of that half-cycle above the threshold
    begin = starts[first]
    above = np.nonzero(np.abs(v[begin:]) >= threshold)[0][0] + begin
    if above == 0:
        return t[0] - origin
    v0, v1 = abs(v[above - 1]), abs(v[above])
    crossing = t[above - 1] + (threshold - v0) / (v1 - v0) * (t[above] - t[above - 1])
    return max(crossing, t[begin]) - origin


# ----------------------------------------------------------------------------
# LO shape
# ----------------------------------------------------------------------------

def time_above(t, v, level):
    """Total time with v at or above level, edges interpolated."""
    t, v = _check(t, v)
    up = crossings(t, v, level, rising=True)
    down = crossings(t, v, level, rising=False)
    marks = np.sort(np.concatenate((t[:1], up, down, t[-1:])))
    middle = 0.5 * (marks[:-1] + marks[1:])
    inside = np.interp(middle, t, v) >= level
    return float(np.sum(np.diff(marks)[inside]))


def shape(t, v, top_margin=0.05, low=0.1, high=0.9):
    """High level, widest top and shortest 10 to 90 percent edges of one phase.

    Cycles run between rising crossings of the mid level, and the top of each
    cycle is the time within top_margin of that cycle's own peak. Widths are
    in degrees of the mean period.
    """
    t, v = _check(t, v)
    mid = 0.5 * (v.max() + v.min())
    marks = crossings(t, v, mid)
    if len(marks) < 4:
        raise MeasureError("fewer than three whole cycles")
    period = (marks[-1] - marks[0]) / (len(marks) - 1)

    peaks, troughs, tops = [], [], []
    for a, b in zip(marks[:-1], marks[1:]):
        keep = (t > a) & (t < b)
        tc = np.concatenate(([a], t[keep], [b]))
        vc = np.interp(tc, t, v)
        peaks.append(vc.max())
        troughs.append(vc.min())
        tops.append(time_above(tc, vc, vc.max() - top_margin))
    high_level = float(np.median(peaks))
    low_level = float(np.median(troughs))
    swing = high_level - low_level
    if swing <= 2 * top_margin:
        raise MeasureError(f"swing of {swing:.3g} V is too small")

    # each edge pairs its far crossing with the latest near crossing before it
    v10 = low_level + low * swing
    v90 = low_level + high * swing
    rise = _edges(crossings(t, v, v10), crossings(t, v, v90), marks)
    fall = _edges(crossings(t, v, v90, rising=False), crossings(t, v, v10, rising=False), marks)
    if len(rise) == 0 or len(fall) == 0:
        raise MeasureError("no whole edge in the window")

    scale = 360.0 / period
    return {
        "frequency": 1.0 / period,
        "high": high_level,
        "low": low_level,
        "top_deg": max(tops) * scale,
        "rise_deg": min(rise) * scale,
        "fall_deg": min(fall) * scale,
    }


def _edges(near, far, marks):
    lengths = []
    for stop in far:
        if stop < marks[0] or stop > marks[-1]:
            continue
        before = near[near < stop]
        if len(before):
            lengths.append(stop - before[-1])
    return lengths


def worst_shape(shapes):
    """Widest top, shortest edge and lowest high level over several phases."""
    if not shapes:
        raise MeasureError("no phase to judge")
    return {
        "top_deg": max(s["top_deg"] for s in shapes),
        "edge_deg": min(min(s["rise_deg"], s["fall_deg"]) for s in shapes),
        "high": min(s["high"] for s in shapes),
    }
