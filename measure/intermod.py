# ----------------------------------------------------------------------------
# intermod.py    multi-tone phasors and third-order intercept
# ----------------------------------------------------------------------------

import math

import numpy as np

from measure.spectral import window
from measure.wave import MeasureError

SOURCE_OHM = 50.0


def phasors(time, value, frequencies, start, stop):
    """Complex amplitudes of several tones fitted together with a constant.

    value = Re(sum A_k exp(j 2 pi f_k t)) + constant. Frequencies may be
    negative, as in a complex envelope's real part they then fold onto
    their magnitude, so they must be distinct in magnitude.
    """
    magnitudes = [abs(frequency) for frequency in frequencies]
    if not magnitudes or min(magnitudes) <= 0 or len(set(magnitudes)) != len(magnitudes):
        raise MeasureError("tone frequencies must be non-zero and distinct in magnitude")
    time, value = window(time, value, start, stop)
    if (time[-1] - time[0]) * min(magnitudes) < 1 - 1e-6:
        raise MeasureError("the window is shorter than one period of the slowest tone")
    columns = []
    for frequency in magnitudes:
        omega = 2 * math.pi * frequency
        columns += [np.cos(omega * time), -np.sin(omega * time)]
    columns.append(np.ones_like(time))
    matrix = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(matrix, value, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("multi-tone fit is singular")
    return [complex(solution[2 * index], solution[2 * index + 1]) for index in range(len(magnitudes))]


def power_dbm(peak_volts, resistance=SOURCE_OHM):
    """Port power of a tone given as peak voltage amplitude squared over 2 R."""
    if not peak_volts > 0:
        raise MeasureError(f"no tone, amplitude {peak_volts!r}")
    return 10 * math.log10(peak_volts ** 2 / (2 * resistance) / 1e-3)


def intercept_amplitude(tone_amplitude, product_amplitude):
    """Input IP3 amplitude from one tone's and one product's input-referred amplitudes."""
    if not (tone_amplitude > 0 and product_amplitude > 0):
        raise MeasureError("tone and product amplitudes must be positive")
    return tone_amplitude * math.sqrt(tone_amplitude / product_amplitude)


def worst_intercept(outputs, responses):
    """Lowest input IP3 amplitude over several outputs of one two-tone run.

    outputs maps an output's name to its phasors at the lower product, the
    two tones and the upper product, in that order, and responses maps it
    to its small-signal gain at the same four frequencies. Every amplitude
    is referred to the input through that gain. Returns the intercept and
    the referred tone and product amplitudes that gave it.
    """
    if not outputs or set(outputs) != set(responses):
        raise MeasureError("outputs and responses must name the same outputs")
    worst = None
    for name, values in outputs.items():
        gains = responses[name]
        if len(values) != 4 or len(gains) != 4:
            raise MeasureError(f"output {name} needs four phasors and four gains")
        if min(abs(gain) for gain in gains) <= 0:
            raise MeasureError(f"output {name} has no gain at one of the frequencies")
        referred = [abs(value) / abs(gain) for value, gain in zip(values, gains, strict=True)]
        tone_level = min(referred[1], referred[2])
        for product in (referred[0], referred[3]):
            intercept = intercept_amplitude(tone_level, product)
            if worst is None or intercept < worst[0]:
                worst = (intercept, tone_level, product)
    return worst


def product_slope(tone_amplitudes, product_amplitudes):
    """dB of product per dB of tone between two levels."""
    (low, high), (product_low, product_high) = tone_amplitudes, product_amplitudes
    if not (low > 0 and high > 0 and product_low > 0 and product_high > 0):
        raise MeasureError("levels and products must be positive")
    if low == high:
        raise MeasureError("the two levels are equal")
    return math.log10(product_high / product_low) / math.log10(high / low)


def envelope_intercept(cubic):
    """Two-tone IP3 amplitude of g x (1 - c |x|^2) on a complex envelope."""
    if not cubic > 0:
        return math.inf
    return 1.0 / math.sqrt(cubic)


def real_intercept(cubic):
    """Two-tone IP3 amplitude of g (x - c x^3) on a real signal."""
    if not cubic > 0:
        return math.inf
    return math.sqrt(4.0 / (3.0 * cubic))


def limiting_stage(intercepts):
    """Name of the stage with the lowest port-referred intercept, and the cascade's.

    intercepts maps a stage's name to its IP3 amplitude referred to the
    port. Products of stages with cubics of one sign add in amplitude,
    so 1 / A^2 adds.
    """
    if not intercepts:
        raise MeasureError("no stage to compare")
    for name, value in intercepts.items():
        if not value > 0:
            raise MeasureError(f"stage {name} has intercept {value!r}")
    name = min(intercepts, key=intercepts.get)
    total = sum(1.0 / value ** 2 for value in intercepts.values())
    return name, (1.0 / math.sqrt(total) if total > 0 else math.inf)
