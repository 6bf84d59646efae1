# ----------------------------------------------------------------------------
# tuning_post.py    VCO range, start-up, LO shape and pin current
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np

from benches.vco_post import differential, figures, ramp
from measure.oscillator import band_gain, frequency, window
from measure.pin import largest_current
from measure.wave import MeasureError, column, post, read_table

BAND = (201.0, 217.0)
SETTLED = 24e-9
PIN_LEVELS = (0.3, 0.9, 1.5)


def tuning_curve(table):
    """Control and frequency of every step of the stepped run."""
    t, diff = differential(table)
    control = column(table, "v(vc_src)")
    levels = np.unique(np.round(control, 3))
    curve = []
    for level in levels:
        held = t[np.abs(control - level) < 1e-4]
        if len(held) < 3 or held[-1] - held[0] < SETTLED:
            continue
        curve.append((level, frequency(*window(t, diff, held[-1] - SETTLED, held[-1]), level=0.0, cycles=2)))
    if len(curve) < 2:
        raise MeasureError("no settled control step in the stepped run")
    return np.array(curve).T


def measure(folder):
    low, high = (ramp(read_table(os.path.join(folder, f"vco_ramp_{end}.txt"))) for end in ("low", "high"))
    result = figures(low, high)

    pin = read_table(os.path.join(folder, "vctrl_pin.txt"))
    current, _ = largest_current(column(pin, "v-sweep"), column(pin, "i(vctrl)"), PIN_LEVELS)
    result["vctrl_current_na"] = current * 1e9

    # present only with sweep = 1
    stepped = os.path.join(folder, "vco_sweep.txt")
    if os.path.exists(stepped):
        controls, frequencies = tuning_curve(read_table(stepped))
        result["kvco_mhz_per_v"] = band_gain(controls, frequencies / 1e6, *BAND)
    return result.items()


if __name__ == "__main__":
    sys.exit(post("tuning_post", measure))
