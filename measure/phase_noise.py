# ----------------------------------------------------------------------------
# phase_noise.py    VCO phase-noise estimate from .noise and impulse runs
# ----------------------------------------------------------------------------
"""Phase noise of a ring VCO as two shares, the control path and the ring.

Control path: a rail current density i_n (A/sqrt(Hz)) moves the frequency
by Kf i_n, so S_phi = (Kf i_n / fm)^2 and L = S_phi / 2.

Ring: a charge q injected at a ring node at phase x shifts the phase by
h(x) q, with h in rad/C (Hajimiri and Lee's Gamma / q_max). A noise current
with white density W(x) and flicker density F(x, fm) at that phase gives

    S_phi(fm) = [ mean(h^2 W) + sum over devices of mean(h sqrt(F))^2 ] / (2 pi fm)^2

with the means taken over one period. Densities are one-sided.
"""

import math

import numpy as np

from measure.wave import MeasureError


def _positive(name, value):
    if value is None or not math.isfinite(value) or not value > 0:
        raise MeasureError(f"{name} {value!r} is not a positive number")
    return float(value)


def _array(name, values, minimum=2):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} holds a value that is not a number") from None
    if values.ndim != 1 or len(values) < minimum:
        raise MeasureError(f"{name} needs at least {minimum} points")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds nan or inf")
    return values


def dbc(ratio):
    return 10 * math.log10(_positive("phase noise", ratio))


def power_sum_db(*levels):
    """Sum of uncorrelated shares given in dB."""
    if not levels:
        raise MeasureError("no share to add")
    for level in levels:
        if level is None or not math.isfinite(level):
            raise MeasureError(f"share {level!r} is not finite")
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels))


# ----------------------------------------------------------------------------
# Control path
# ----------------------------------------------------------------------------

def rail_gain(first, second):
    """Tuning gain per rail current, Hz/A, from two settled runs.

    Each run is (frequency, mean rail current). A gain that is not positive
    fails, because a starved ring speeds up with its rail current.
    """
    (f1, i1), (f2, i2) = first, second
    for name, value in (("frequency", f1), ("frequency", f2), ("rail current", i1), ("rail current", i2)):
        _positive(name, value)
    if abs(i2 - i1) < 1e-3 * max(i1, i2):
        raise MeasureError("the two runs carry the same rail current")
    gain = (f2 - f1) / (i2 - i1)
    if not gain > 0:
        raise MeasureError(f"frequency falls with rail current ({gain:.3g} Hz/A)")
    return gain


def control_share(gain, density, offset):
    """L in dBc/Hz from a rail current density in A/sqrt(Hz)."""
    gain = _positive("tuning gain", gain)
    density = _positive("rail current density", density)
    offset = _positive("offset", offset)
    return dbc((gain * density / offset) ** 2 / 2)


# ----------------------------------------------------------------------------
# Control path response
# ----------------------------------------------------------------------------

def _response(frequencies, response):
    frequencies = _array("frequencies", frequencies, minimum=3)
    response = np.asarray(response, dtype=complex)
    if response.shape != frequencies.shape or not np.all(np.isfinite(response)):
        raise MeasureError("response does not match its frequencies")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise MeasureError("frequencies do not rise from above zero")
    if response[0] == 0:
        raise MeasureError("no low-frequency response")
    return frequencies, response / response[0]


def _first_crossing(frequencies, values, level):
    """First frequency where values fall through level, log-interpolated."""
    below = np.nonzero(values < level)[0]
    if len(below) == 0:
        return None
    index = below[0]
    if index == 0:
        raise MeasureError("the response starts below its own level")
    f0, f1 = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
    v0, v1 = values[index - 1], values[index]
    return 10 ** (f0 + (level - v0) / (v1 - v0) * (f1 - f0))


def corner_frequency(frequencies, response):
    """-3 dB frequency of a response relative to its lowest-frequency value."""
    frequencies, response = _response(frequencies, response)
    corner = _first_crossing(frequencies, 20 * np.log10(np.abs(response)), -3.0103)
    if corner is None:
        raise MeasureError("the response never falls by 3 dB")
    return corner


def lag_frequency(frequencies, response, degrees=45.0):
    """Frequency where the phase lags its low-frequency value by degrees.

    With no zero below it, the lowest pole lies at or above this frequency.
    """
    frequencies, response = _response(frequencies, response)
    phase = np.degrees(np.unwrap(np.angle(response)))
    frequency = _first_crossing(frequencies, phase, -degrees)
    if frequency is None:
        raise MeasureError(f"the phase never lags by {degrees:g} degrees")
    return frequency


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def injection_shifts(reference, injected, injections, settle=2):
    """Time shift and phase point of each injection.

    reference and injected are the rising crossing times of the two runs,
    which are identical up to the first injection. injections are the pulse
    centres in time order. Each shift is read at the last crossing before
    the next injection (or the run's end) less the one before this
    injection, and at least `settle` crossings must lie between. The phase
    point is where the reference stood when the injected run took the
    charge, as a fraction of the period from a rising crossing.
    Returns (phases, shifts, frozen times) with frozen times on the
    reference run's clock.
    """
    reference = _array("reference crossings", reference, minimum=4)
    injected = _array("injected crossings", injected, minimum=4)
    injections = _array("injection times", injections, minimum=1)
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(injected) <= 0) or np.any(np.diff(injections) <= 0):
        raise MeasureError("crossing or injection times do not rise")
    count = min(len(reference), len(injected))
    if abs(len(reference) - len(injected)) > 1:
        raise MeasureError("the runs differ by more than one crossing")
    reference, injected = reference[:count], injected[:count]
    shift = injected - reference

    early = reference < injections[0]
    if np.count_nonzero(early) < 2:
        raise MeasureError("fewer than two crossings before the first injection")
    period = float(np.mean(np.diff(reference)))
    if np.max(np.abs(shift[early])) > 1e-4 * period:
        raise MeasureError("the runs differ before the first injection")
    if np.max(np.abs(shift)) > 0.25 * period:
        raise MeasureError("the injections moved the phase by more than a quarter period")

    phases, shifts, frozen = [], [], []
    ends = list(injections[1:]) + [math.inf]
    for start, stop in zip(injections, ends):
        before = np.nonzero(injected < start)[0]
        after = np.nonzero(injected < stop)[0]
        if len(before) == 0 or after[-1] - before[-1] < settle:
            raise MeasureError(f"too few crossings after the injection at {start * 1e9:.3f} ns")
        drift = shift[before[-1]]
        moment = start - drift
        last = reference[reference <= moment]
        if len(last) == 0:
            raise MeasureError("an injection precedes every reference crossing")
        phases.append(((moment - last[-1]) / period) % 1.0)
        shifts.append(shift[after[-1]] - drift)
        frozen.append(moment)
    return np.array(phases), np.array(shifts), np.array(frozen)


def sensitivity(shifts, charges, frequency):
    """h in rad/C from time shifts: a later crossing is a phase lag."""
    shifts = _array("shifts", shifts, minimum=1)
    charges = _array("charges", charges, minimum=1)
    frequency = _positive("frequency", frequency)
    if shifts.shape != charges.shape or np.any(charges == 0):
        raise MeasureError("every shift needs a charge that is not zero")
    return -2 * math.pi * frequency * shifts / charges


def cycle_average(phases, values):
    """Mean over one period of samples at phases in [0, 1), taken as periodic."""
    phases = _array("phases", phases)
    values = _array("values", values)
    if phases.shape != values.shape:
        raise MeasureError("phases and values differ in length")
    if np.any(phases < 0) or np.any(phases >= 1):
        raise MeasureError("a phase lies outside one period")
    order = np.argsort(phases)
    x = np.concatenate((phases[order], [phases[order][0] + 1]))
    y = np.concatenate((values[order], [values[order][0]]))
    if np.any(np.diff(x) <= 0):
        raise MeasureError("two samples share a phase")
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def ring_phase_density(phases, isf, white, flicker, offset):
    """S_phi (rad^2/Hz) at offset from one node's impulse sensitivity.

    isf is h in rad/C at each phase, white the node's white current density
    (A^2/Hz) there, and flicker maps each device to its flicker density
    (A^2/Hz) at the offset at the same phases.
    """
    offset = _positive("offset", offset)
    isf = _array("isf", isf)
    white = _array("white density", white)
    if np.any(white < 0):
        raise MeasureError("negative white density")
    total = cycle_average(phases, isf ** 2 * white)
    for device, density in flicker.items():
        density = _array(f"flicker of {device}", density)
        if np.any(density < 0):
            raise MeasureError(f"negative flicker density of {device}")
        total += cycle_average(phases, isf * np.sqrt(density)) ** 2
    return total / (2 * math.pi * offset) ** 2


def figure_of_merit(level, frequency, offset, power):
    """FOM = -L + 20 log10(f0 / df) - 10 log10(P / 1 mW), L in dBc/Hz, P in W."""
    if level is None or not math.isfinite(level):
        raise MeasureError(f"phase noise {level!r} is not finite")
    frequency = _positive("frequency", frequency)
    offset = _positive("offset", offset)
    power = _positive("power", power)
    return -level + 20 * math.log10(frequency / offset) - 10 * math.log10(power / 1e-3)


# ----------------------------------------------------------------------------
# Noise summaries
# ----------------------------------------------------------------------------

def split_summary(values):
    """White density and per-device flicker from one ngspice noise summary.

    values is `print all` of a one-point noise plot with `set sqrnoise`.
    Flicker terms end in .1overf (MOS) or _1overf (resistors), and the
    device is the name before that suffix. White is the total less every
    flicker term.
    """
    if "onoise_spectrum" not in values:
        raise MeasureError("noise summary has no onoise_spectrum")
    total = values["onoise_spectrum"]
    flicker = {}
    for name, value in values.items():
        if not name.startswith("onoise"):
            continue
        for suffix in (".1overf", "_1overf"):
            if name.endswith(suffix):
                if value < 0:
                    raise MeasureError(f"negative noise density in {name}")
                flicker[name[:-len(suffix)]] = value
    if not flicker:
        raise MeasureError("noise summary holds no flicker term")
    white = total - sum(flicker.values())
    if white < -1e-6 * total:
        raise MeasureError("flicker terms exceed the total")
    return max(white, 0.0), flicker
