# ----------------------------------------------------------------------------
# testpath_post.py    test mux and peak detector figures
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.detector import signal_readings  # noqa: E402
from measure.levels import idle_level, worst_follow_error  # noqa: E402
from measure.wave import MeasureError, column, post, read_table  # noqa: E402


def measure(folder):
    mux = read_table(os.path.join(folder, "testpath_mux.txt"))
    error, _ = worst_follow_error(column(mux, "selected"), column(mux, "nodes"))
    if len(column(mux, "selected")) != 8:
        raise MeasureError("expected eight select readings")

    idle = column(read_table(os.path.join(folder, "testpath_levels.txt")), "idle")
    if len(idle) != 2:
        raise MeasureError("expected two idle readings")

    detector = column(read_table(os.path.join(folder, "testpath_detector.txt")), "detector")
    if len(detector) != 3:
        raise MeasureError("expected the zero, -40 dBm and -25 dBm detector readings")
    zero, low, high = (float(value) for value in detector)
    low, high = signal_readings(zero, low, high)

    return [("atest_error_mv", 1e3 * error),
            ("atest_idle_mv", 1e3 * idle_level(idle[0], idle[1])),
            ("pk_zero_mv", 1e3 * zero),
            ("pk_low_mv", 1e3 * low),
            ("pk_high_mv", 1e3 * high)]


if __name__ == "__main__":
    sys.exit(post("testpath_post", measure))
