# ----------------------------------------------------------------------------
# detector.py    peak detector readings less the zero
# ----------------------------------------------------------------------------

import math

from measure.wave import MeasureError


def signal_readings(zero, *readings):
    """Each pk_out - pk_ref reading less the one taken with no tone.

    The follower offset reaches tens of millivolts with mismatch and is the
    same in every reading, so only the difference tells a tone.
    """
    values = [zero, *readings]
    if not readings:
        raise MeasureError("no reading with a tone")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError("a detector reading is not a finite number")
    return [reading - zero for reading in readings]
