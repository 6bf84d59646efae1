# ----------------------------------------------------------------------------
# lo.py    LO frequency, levels and crossings
# ----------------------------------------------------------------------------

import numpy as np

from measure import oscillator
from measure.spectral import window
from measure.wave import MeasureError


def frequency(time, value, start, stop, minimum_periods=3):
    """Mean frequency of a differential LO over whole periods in a window."""
    time, value = window(time, value, start, stop)
    try:
        return oscillator.frequency(time, value, level=0.0, cycles=minimum_periods)
    except MeasureError as error:
        raise MeasureError(f"between {start:g} and {stop:g}: {error}") from None


def levels(time, phases, start, stop):
    """High and low LO levels, the lowest high and highest low of all phases."""
    highs, lows = [], []
    for value in phases:
        _, part = window(time, value, start, stop)
        highs.append(part.max())
        lows.append(part.min())
    if min(highs) - max(lows) < 0.1:
        raise MeasureError("LO swing below 0.1 V")
    return min(highs), max(lows)


def adjacent_crossings(time, phases, start, stop):
    """Level and slope where each phase meets the next one.

    phases holds lo0..lo7 in order, lo k lagging lo0 by 45k degrees, so
    lo k falls while lo k+1 rises where the two meet. Returns the mean
    level of those meeting points and the mean magnitude of one phase's
    slope there, in V/s.
    """
    if len(phases) != 8:
        raise MeasureError(f"need eight phases, have {len(phases)}")
    level_sum, slope_sum, count = 0.0, 0.0, 0
    for index in range(8):
        t, first = window(time, phases[index], start, stop)
        _, second = window(time, phases[(index + 1) % 8], start, stop)
        difference = first - second

        # lo k falling through lo k+1
        falling = np.nonzero((difference[:-1] > 0) & (difference[1:] <= 0))[0]
        for at in falling:
            share = difference[at] / (difference[at] - difference[at + 1])
            level_sum += first[at] + share * (first[at + 1] - first[at])
            slope_first = (first[at + 1] - first[at]) / (t[at + 1] - t[at])
            slope_second = (second[at + 1] - second[at]) / (t[at + 1] - t[at])
            slope_sum += slope_second - slope_first
            count += 1
    if count < 8:
        raise MeasureError("phases never meet in the window")
    return level_sum / count, slope_sum / count
