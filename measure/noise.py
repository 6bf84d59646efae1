# ----------------------------------------------------------------------------
# noise.py    double-sideband noise figure estimate
# ----------------------------------------------------------------------------
"""Noise figure of the clocked receiver from frozen-switch .noise runs.

F = S_rf / S_src + (S_bb + S_sw) / (2 G^2 S_src)

Every term is referred to the source EMF.
S_rf   RF path density at the channel, input-referred to the EMF (V^2/Hz)
S_src  the 50 ohm source's share at 290 K (V^2/Hz)
S_bb   baseband output density at 100 kHz, switch and gm-pair flicker removed
S_sw   switch flicker that passes through commutation, at the output
G      conversion gain from the EMF, the port gain times |v_ant / v_emf|
"""

import math
import re

from measure.wave import MeasureError

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


def source_density(resistance=50.0, kelvin=REFERENCE_KELVIN):
    return 4 * BOLTZMANN * kelvin * resistance


def commutated_flicker(current, gate_density, slope, period, load, baseband_gain):
    """Output density of switch flicker moved through commutation.

    Each of the eight handovers a period shifts by v_n / S, moving the
    node current I for that time: 8 (2 I v_n / (S T))^2 RL^2 G_bb^2.
    gate_density is v_n^2 in V^2/Hz, and slope is S, the slope of the
    difference of the two gates that hand over.
    """
    for name, value in (("current", current), ("gate_density", gate_density), ("slope", slope),
                        ("period", period), ("load", load), ("baseband_gain", baseband_gain)):
        if not value > 0:
            raise MeasureError(f"{name} {value!r} is not positive")
    noise_current = 2 * current * math.sqrt(gate_density) / (slope * period)
    return 8 * noise_current ** 2 * load ** 2 * baseband_gain ** 2


def noise_shares(rf_density, baseband_density, switch_density, port_gain, port_ratio, source):
    """F - 1 of the RF path, baseband and switch flicker, in units of the source.

    port_gain is the conversion gain from the port (v_ant) as a ratio, and
    port_ratio is |v_ant / v_emf|, so that the output terms are referred to
    the EMF like S_rf and S_src.
    """
    for name, value in (("rf_density", rf_density), ("baseband_density", baseband_density),
                        ("port_gain", port_gain), ("source", source)):
        if not value > 0:
            raise MeasureError(f"{name} {value!r} is not positive")
    if not 0 < port_ratio <= 1:
        raise MeasureError(f"port ratio {port_ratio!r} is outside (0, 1]")
    if switch_density < 0:
        raise MeasureError("switch density is negative")
    gain = port_gain * port_ratio
    return {"rf": rf_density / source - 1,
            "baseband": baseband_density / (2 * gain ** 2 * source),
            "switch": switch_density / (2 * gain ** 2 * source)}


def noise_figure_db(rf_density, baseband_density, switch_density, port_gain, port_ratio, source):
    shares = noise_shares(rf_density, baseband_density, switch_density, port_gain, port_ratio, source)
    return 10 * math.log10(1 + sum(shares.values()))


def summary_density(contributions, leave_out):
    """Output density from ngspice's noise summary, less some terms.

    contributions maps the names printed by ngspice (with `set sqrnoise`,
    so in V^2/Hz) to values. The total, onoise_spectrum, is taken and the
    terms whose names match a regular expression of leave_out are
    subtracted. Every pattern must match a term, so a renamed device
    cannot slip back into the sum unnoticed.
    """
    if "onoise_spectrum" not in contributions:
        raise MeasureError("noise summary has no onoise_spectrum")
    total = contributions["onoise_spectrum"]
    if not total > 0:
        raise MeasureError(f"output noise {total!r} is not positive")
    patterns = [re.compile(pattern) for pattern in leave_out]
    dropped = 0.0
    for pattern in patterns:
        terms = [name for name in contributions if name.startswith("onoise") and pattern.search(name)]
        if not terms:
            raise MeasureError(f"no noise term matches {pattern.pattern}")
        for name in terms:
            value = contributions[name]
            if value < 0:
                raise MeasureError(f"negative noise density in {name}")
            dropped += value
    left = total - dropped
    if not left > 0:
        raise MeasureError(f"left-out terms ({dropped:.3g}) exceed the total ({total:.3g})")
    return left
