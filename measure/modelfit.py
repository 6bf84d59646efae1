# ----------------------------------------------------------------------------
# modelfit.py    model parameters from block simulations
# ----------------------------------------------------------------------------

import math

import numpy as np

from measure.spectral import resample, tone, window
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


def pole_hz(low_gain, high_gain, frequency, span=(0.0, math.inf)):
    """One pole from the gain well below it and the gain at frequency.

    A pole outside span (lowest, highest) fails, as does a gain that does
    not fall toward frequency.
    """
    low, high = abs(low_gain), abs(high_gain)
    if not (low > 0 and high > 0 and frequency > 0):
        raise MeasureError("pole fit needs positive gains and frequency")
    ratio = low / high
    if not ratio > 1.0 + 1e-9:
        raise MeasureError(f"gain does not fall toward {frequency:g} Hz (ratio {ratio:.6g})")
    pole = frequency / math.sqrt(ratio ** 2 - 1)
    if not span[0] <= pole <= span[1]:
        raise MeasureError(f"pole at {pole:.4g} Hz lies outside {span[0]:g} to {span[1]:g} Hz")
    return pole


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


def _exponential(time, value, tau):
    """Least-squares final and step of final - step exp(-(t - t0) / tau)."""
    matrix = np.column_stack([np.ones_like(time), -np.exp(-(time - time[0]) / tau)])
    solution, *_ = np.linalg.lstsq(matrix, value, rcond=None)
    residual = value - matrix @ solution
    return float(residual @ residual), float(solution[0]), float(solution[1])


def approach(time, value, start, stop, block, spans=1.5, residual=0.03):
    """Settled value and time constant of an exponential approach.

    value is averaged over blocks of length block, which should hold whole
    carrier periods, and fitted over start to stop as
    final - step exp(-(t - start) / tau). The fit fails when the window
    holds fewer than spans time constants, because the settled value is
    then an extrapolation, or when the RMS residual exceeds residual times
    the step, because the reading then moves in a way that one exponential
    does not describe.
    """
    time = _finite(time, "time")
    value = _finite(value, "value")
    if time.shape != value.shape:
        raise MeasureError("time and value differ in length")
    if not (block > 0 and stop - start >= 8 * block):
        raise MeasureError("the window holds fewer than eight blocks")

    # block means
    count = int((stop - start) / block + 1e-9)
    middles, means = [], []
    for index in range(count):
        low = start + index * block
        keep = (time >= low) & (time < low + block)
        if np.count_nonzero(keep) < 2:
            raise MeasureError(f"too few points in the block at {low:g} s")
        middles.append(low + block / 2)
        means.append(float(np.mean(value[keep])))
    t, v = np.array(middles), np.array(means)
    span = t[-1] - t[0]

    # coarse grid over tau, then golden section on log tau
    taus = np.geomspace(span / 100, span * 100, 161)
    costs = [_exponential(t, v, tau)[0] for tau in taus]
    best = int(np.argmin(costs))
    if best == len(taus) - 1:
        raise MeasureError("the reading rises without settling in the window")
    low = math.log(taus[max(best - 1, 0)])
    high = math.log(taus[best + 1])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if _exponential(t, v, math.exp(left))[0] < _exponential(t, v, math.exp(right))[0]:
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    cost, final, step = _exponential(t, v, tau)

    if step == 0:
        raise MeasureError("no step in the window")
    if span < spans * tau:
        raise MeasureError(f"the window holds {span / tau:.2f} time constants of {tau * 1e9:.1f} ns, "
                           f"fewer than {spans}")
    error = math.sqrt(cost / t.size) / abs(step)
    if error > residual:
        raise MeasureError(f"the reading leaves one exponential by {100 * error:.1f} % of its step")
    return final, tau


def tuning_table(curve, first, step, count):
    """Frequencies of a tuning curve whose controls are first + k step.

    curve holds (vctrl, VCO frequency) points, which must be exactly the
    count points of that grid in order and rise with the control.
    """
    if len(curve) != count:
        raise MeasureError(f"tuning curve has {len(curve)} points, not {count}")
    controls = _finite([point[0] for point in curve], "controls")
    frequencies = _finite([point[1] for point in curve], "frequencies")
    grid = first + step * np.arange(count)
    if not np.allclose(controls, grid, rtol=0, atol=1e-6):
        raise MeasureError(f"tuning curve controls are not {first:g} V in steps of {step:g} V")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise MeasureError("tuning curve does not rise with the control")
    return [float(value) for value in frequencies]


def parameter_lines(parameters, instance="tones.dut"):
    """defparam lines that set the model's parameters."""
    lines = []
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {name} is not finite")
        lines.append(f"defparam {instance}.{name} = {value:.9g};")
    return "\n".join(lines) + "\n"


def level_beside_tone(time, value, frequency, start, stop, points=4096):
    """Mean level of a stretch that also holds a tone.

    The constant of a least-squares fit of the tone and a constant, which
    is the mean of what the tone leaves. The samples are made uniform
    first, because a plain mean over ngspice's steps weights the tone.
    """
    amplitude = tone(time, value, frequency, start, stop, order=0, points=points)
    time, value = window(time, value, start, stop)
    cycles = frequency * (time[-1] - time[0])
    time, value = resample(time, value, max(points, int(40 * cycles)))
    return float(np.mean(value - (amplitude * np.exp(2j * math.pi * frequency * time)).real))
