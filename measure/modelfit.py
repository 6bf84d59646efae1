# ----------------------------------------------------------------------------
# modelfit.py    model parameters from block simulations
# ----------------------------------------------------------------------------

import math

import numpy as np

from measure.wave import MeasureError


def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds no values or a value that is not finite")
    return array


def envelope_cubic(amplitudes, gains):
    """Small-signal gain g0 and cubic c of g(A) = g0 (1 - c A^2).

    amplitudes are peak envelope amplitudes at the stage input and gains
    the stage's gain magnitude at each, from one tone a level.
    """
    amplitudes = _finite(amplitudes, "amplitudes")
    gains = _finite(gains, "gains")
    if amplitudes.shape != gains.shape:
        raise MeasureError("amplitudes and gains differ in length")
    if np.unique(amplitudes).size < 2:
        raise MeasureError("a cubic needs two levels or more")
    if np.any(gains <= 0) or np.any(amplitudes <= 0):
        raise MeasureError("amplitudes and gains must be positive")
    matrix = np.column_stack([np.ones_like(amplitudes), -amplitudes ** 2])
    (small, product), *_ = np.linalg.lstsq(matrix, gains, rcond=None)
    if not small > 0:
        raise MeasureError(f"small-signal gain {small!r} is not positive")
    return float(small), float(product / small)


def odd_cubic(inputs, outputs, drop=0.1):
    """Gain g and cubic c of y = g (x - c x^3) from a DC transfer.

    Only the odd part of the transfer is used, so a common-mode shift of
    a single-ended sweep drops out. Points whose gain has fallen by more
    than drop from the slope at the centre are left out.
    """
    inputs = _finite(inputs, "inputs")
    outputs = _finite(outputs, "outputs")
    if inputs.shape != outputs.shape or inputs.size < 7:
        raise MeasureError("a DC transfer needs seven points or more of equal length")
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    if not (inputs[0] < 0 < inputs[-1]):
        raise MeasureError("the sweep does not straddle zero")
    grid = inputs[(inputs > 0) & (inputs <= -inputs[0])]
    if grid.size < 5:
        raise MeasureError("too few sweep points on both sides of zero")
    odd = 0.5 * (np.interp(grid, inputs, outputs) - np.interp(-grid, inputs, outputs))
    slope = odd[0] / grid[0]
    if slope == 0:
        raise MeasureError("the transfer has no gain at its centre")
    keep = odd / (slope * grid) >= 1 - drop
    if np.count_nonzero(keep) < 3:
        raise MeasureError("too few points before the transfer compresses")
    x, y = grid[keep], odd[keep]
    matrix = np.column_stack([x, -x ** 3])
    (gain, product), *_ = np.linalg.lstsq(matrix, y, rcond=None)
    return float(gain), float(product / gain)


def pole_hz(low_gain, high_gain, frequency):
    """One pole from the gain well below it and the gain at frequency."""
    low, high = abs(low_gain), abs(high_gain)
    if not (low > 0 and high > 0 and frequency > 0):
        raise MeasureError("pole fit needs positive gains and frequency")
    ratio = low / high
    if not ratio > 1.0 + 1e-9:
        raise MeasureError(f"gain does not fall toward {frequency:g} Hz (ratio {ratio:.6g})")
    return frequency / math.sqrt(ratio ** 2 - 1)


def one_pole(frequency, pole):
    """Magnitude of 1 / (1 + j f / fp)."""
    if not pole > 0:
        raise MeasureError(f"pole {pole!r} is not positive")
    return 1.0 / math.sqrt(1.0 + (frequency / pole) ** 2)


def detector_law(low_amplitude, low_reading, high_amplitude, high_reading):
    """Slope and knee of reading = slope a^2 / (a + knee) from two levels."""
    a1, r1, a2, r2 = (float(value) for value in (low_amplitude, low_reading, high_amplitude, high_reading))
    if not (0 < a1 < a2):
        raise MeasureError("detector levels must be positive and rising")
    if not (0 < r1 < r2):
        raise MeasureError(f"detector readings {r1:.4g} and {r2:.4g} V do not rise from zero")
    denominator = r1 / a1 ** 2 - r2 / a2 ** 2
    if not denominator > 0:
        raise MeasureError("detector readings grow faster than the square of the level")
    knee = (r2 / a2 - r1 / a1) / denominator
    if not knee > 0:
        raise MeasureError("detector readings grow slower than the level")
    return r2 * (a2 + knee) / a2 ** 2, knee


def settle_time(time, value, start, stop):
    """Time after start for value to cover 1 - 1/e of its step by stop."""
    time = _finite(time, "time")
    value = _finite(value, "value")
    if time.shape != value.shape:
        raise MeasureError("time and value differ in length")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 4:
        raise MeasureError("too few points after the step")
    t, v = time[keep], value[keep]
    initial, final = v[0], v[-1]
    if final == initial:
        raise MeasureError("no step in the window")
    share = (v - initial) / (final - initial)
    reached = np.nonzero(share >= 1 - math.exp(-1))[0]
    return float(t[reached[0]] - start)


def tuning_fit(curve, vctrl, span=0.25):
    """Frequency, slope and curvature of the tuning curve about vctrl.

    curve holds (vctrl, VCO frequency) points. A quadratic is fitted to
    the points within span of vctrl.
    """
    if len(curve) < 3:
        raise MeasureError("tuning curve has fewer than three points")
    controls = _finite([point[0] for point in curve], "controls")
    frequencies = _finite([point[1] for point in curve], "frequencies")
    near = np.abs(controls - vctrl) <= span + 1e-9
    if np.count_nonzero(near) < 3:
        order = np.argsort(np.abs(controls - vctrl))[:3]
        near = np.zeros_like(near)
        near[order] = True
    curvature, slope, centre = np.polyfit(controls[near] - vctrl, frequencies[near], 2)
    if not slope > 0:
        raise MeasureError(f"tuning slope {slope:.4g} Hz/V is not positive")
    return float(centre), float(slope), float(curvature)


def parameter_lines(parameters, instance="tones.dut"):
    """defparam lines that set the model's parameters."""
    lines = []
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {name} is not finite")
        lines.append(f"defparam {instance}.{name} = {value:.9g};")
    return "\n".join(lines) + "\n"
