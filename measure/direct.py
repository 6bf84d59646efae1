# ----------------------------------------------------------------------------
# direct.py    whole-circuit gain read directly at the output
# ----------------------------------------------------------------------------

from measure.spectral import db
from measure.wave import MeasureError


def direct_gain_db(port, out_i, out_q):
    """Baseband output over port amplitude, the worse of I and Q, in dB.

    No .ac correction is applied, because the tone sits at the offset
    where the conversion gain is specified.
    """
    if abs(port) == 0:
        raise MeasureError("no tone at the port")
    return min(db(abs(out_i) / abs(port)), db(abs(out_q) / abs(port)))
