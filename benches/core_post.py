# ----------------------------------------------------------------------------
# core_post.py    mixer core I/Q phase, gain and LO shape
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.conversion import iq_phase_deg  # noqa: E402
from measure.oscillator import shape, window, worst_shape  # noqa: E402
from measure.spectral import db, tone  # noqa: E402
from measure.wave import MeasureError, column, post, read_table  # noqa: E402

OFFSET = 5e6
SETTLE = 50e-9


def channel():
    value = os.environ.get("SIGNOFF_CHANNEL_MHZ")
    if not value:
        raise MeasureError("SIGNOFF_CHANNEL_MHZ is not set")
    try:
        return float(value) * 1e6
    except ValueError:
        raise MeasureError(f"channel {value!r} is not a number") from None


def measure(folder):
    table = read_table(os.path.join(folder, "core.txt"))
    time = column(table, "time")
    start, stop = SETTLE, time[-1]

    # phasors at the offset and at the RF input
    rf = tone(time, column(table, "v(rf)"), channel() + OFFSET, start, stop, order=1)
    mix_i = tone(time, column(table, "v(mix_ip)") - column(table, "v(mix_in)"), OFFSET, start, stop)
    mix_q = tone(time, column(table, "v(mix_qp)") - column(table, "v(mix_qn)"), OFFSET, start, stop)
    if abs(rf) == 0:
        raise MeasureError("no tone at the RF input")

    # bench LO against the VCO's shape rows
    shapes = [shape(*window(time, column(table, f"v(lo{k})"), start, stop)) for k in range(8)]
    worst = worst_shape(shapes)

    return [("iq_phase_deg", iq_phase_deg(mix_i, mix_q, 1, 1)),
            ("gain_i_db", db(abs(mix_i) / abs(rf))),
            ("gain_q_db", db(abs(mix_q) / abs(rf))),
            ("lo_top_deg", worst["top_deg"]),
            ("lo_edge_deg", worst["edge_deg"]),
            ("lo_high_v", worst["high"])]


if __name__ == "__main__":
    sys.exit(post("core_post", measure))
