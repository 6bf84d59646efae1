# ----------------------------------------------------------------------------
# pin.py    control pin current over a DC sweep
# ----------------------------------------------------------------------------

import numpy as np

from measure.wave import MeasureError

LEVEL_TOLERANCE = 1e-6


def largest_current(controls, currents, levels):
    """Largest current magnitude over a sweep and the control that gave it.

    The sweep must hold each of levels exactly once and nothing else, so that
    a shortened or shifted sweep fails rather than judging fewer points.
    """
    controls = np.asarray(controls, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if controls.ndim != 1 or controls.shape != currents.shape:
        raise MeasureError("control and current differ in shape")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(currents))):
        raise MeasureError("nan or inf in the pin sweep")

    found = sorted(float(value) for value in controls)
    wanted = sorted(float(level) for level in levels)
    if len(found) != len(wanted) or not np.allclose(found, wanted, rtol=0, atol=LEVEL_TOLERANCE):
        shown = ", ".join(f"{value:g}" for value in found) or "none"
        raise MeasureError(f"pin sweep at {shown} V, not at {', '.join(f'{level:g}' for level in wanted)} V")

    worst = int(np.argmax(np.abs(currents)))
    return float(abs(currents[worst])), float(controls[worst])
