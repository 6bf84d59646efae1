# ----------------------------------------------------------------------------
# vco_post.py    VCO start-up, tuning range and LO shape
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.oscillator import cycle_mean, frequency, shape, start_time, window, worst_shape
from measure.wave import MeasureError, column, post, read_table

PHASES = [f"v(lo{k})" for k in range(8)]
STEADY = 60e-9
MODE_TOLERANCE = 0.1


def differential(table):
    return column(table, "time"), column(table, "v(lo0)") - column(table, "v(lo4)")


def ramp(table):
    """Start time, frequency, supply current and phase shapes of a supply ramp run."""
    t, diff = differential(table)
    t_steady, diff_steady = window(t, diff, t[-1] - STEADY)
    _, current = window(t, column(table, "i(vivco)"), t[-1] - STEADY)
    return {
        "start": start_time(t, diff),
        "frequency": frequency(t_steady, diff_steady, level=0.0),
        "supply": cycle_mean(t_steady, current, diff_steady),
        "shapes": [shape(*window(t, column(table, name), t[-1] - STEADY)) for name in PHASES],
    }


def figures(low, high, starts=()):
    """Range, longest start and worst LO shape from the two control ends."""
    if high["frequency"] <= low["frequency"]:
        raise MeasureError(
            f"{high['frequency'] / 1e6:.1f} MHz at the top of the control range is not "
            f"above {low['frequency'] / 1e6:.1f} MHz at the bottom")
    worst = worst_shape(low["shapes"] + high["shapes"])
    return {
        "f_min_mhz": low["frequency"] / 1e6,
        "f_max_mhz": high["frequency"] / 1e6,
        "start_ns": max([low["start"], high["start"], *starts]) * 1e9,
        "lo_top_deg": worst["top_deg"],
        "lo_edge_deg": worst["edge_deg"],
        "lo_high_v": worst["high"],
        "idd_ma": high["supply"] * 1e3,
    }


def measure(folder):
    def table(name):
        return read_table(os.path.join(folder, name))

    ends = {end: ramp(table(f"vco_ramp_{end}.txt")) for end in ("low", "high")}

    # latched starts, released at t = 0
    starts = []
    for end in ("low", "high"):
        for pattern in ("a", "b"):
            t, diff = differential(table(f"vco_latch_{end}_{pattern}.txt"))
            starts.append(start_time(t, diff))

            # a start into another mode is no start
            f = frequency(*window(t, diff, t[-1] - STEADY), level=0.0)
            settled = ends[end]["frequency"]
            if abs(f / settled - 1) > MODE_TOLERANCE:
                raise MeasureError(
                    f"latched start {end} {pattern} runs at {f / 1e6:.1f} MHz, "
                    f"not {settled / 1e6:.1f} MHz")

    return figures(ends["low"], ends["high"], starts).items()


if __name__ == "__main__":
    sys.exit(post("vco_post", measure))
