# ----------------------------------------------------------------------------
# spread.py    mismatch spread of a figure over samples
# ----------------------------------------------------------------------------

import numpy as np

from measure.wave import MeasureError


def spread(values):
    """Mean, sample sigma, extremes and the three-sigma bounds of the samples."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError("a spread needs two samples or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError("nan or inf among the samples")

    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return {
        "count": len(values),
        "mean": mean,
        "sigma": sigma,
        "least": float(np.min(values)),
        "greatest": float(np.max(values)),
        "low": mean - 3 * sigma,
        "high": mean + 3 * sigma,
    }
