# ----------------------------------------------------------------------------
# baseband.py    baseband amplifier offset and linear swing
# ----------------------------------------------------------------------------

import numpy as np

from measure.wave import MeasureError

COMPRESSION_DB = 1.0


def linear_swing(sweep, output):
    """Output excursion at 1 dB compression, the smaller of the two sides.

    sweep is a differential input swept through zero in rising order and
    output the differential output. The gain at zero is the reference, and
    each side ends where the output excursion falls 1 dB below that gain
    times the input.
    """
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)
    if sweep.shape != output.shape or sweep.size < 5:
        raise MeasureError("sweep and output differ in length or are too short")
    if np.any(np.diff(sweep) <= 0) or not sweep[0] < 0 < sweep[-1]:
        raise MeasureError("sweep must rise through zero")
    centre = np.interp(0.0, sweep, output)
    step = 0.5 * min(-sweep[0], sweep[-1], 10 * np.min(np.diff(sweep)))
    gain = (np.interp(step, sweep, output) - np.interp(-step, sweep, output)) / (2 * step)
    if gain == 0:
        raise MeasureError("no gain at zero input")
    limit = 10 ** (-COMPRESSION_DB / 20)
    swings = []
    for side in (sweep > 0, sweep < 0):
        inputs, excursion = sweep[side], (output[side] - centre) / gain
        order = np.argsort(np.abs(inputs))
        inputs, excursion = np.abs(inputs[order]), np.abs(excursion[order])
        short = np.nonzero(excursion < limit * inputs)[0]
        if short.size == 0:
            raise MeasureError("the output never compresses by 1 dB within the sweep")
        at = short[0]
        if at == 0:
            raise MeasureError("the output is compressed next to zero")
        # interpolate the ratio between the last point in and the first out
        before = excursion[at - 1] / inputs[at - 1]
        after = excursion[at] / inputs[at]
        share = (before - limit) / (before - after)
        swing = excursion[at - 1] + share * (excursion[at] - excursion[at - 1])
        swings.append(abs(gain) * swing)
    return min(swings)
