# ----------------------------------------------------------------------------
# test_phase_noise.py    phase-noise shares, ISF and ring edits
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from measure.netlist import ring_variant, subcircuit_lines
from measure.phase_noise import (control_share, corner_frequency, cycle_average, figure_of_merit,
                                 injection_shifts, lag_frequency, power_sum_db, rail_gain,
                                 ring_phase_density, sensitivity, split_summary)
from measure.wave import MeasureError, read_print

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCIES = np.logspace(3, 9, 121)


def poles(*corners):
    response = np.ones_like(FREQUENCIES, dtype=complex)
    for corner in corners:
        response /= 1 + 1j * FREQUENCIES / corner
    return response


# ----------------------------------------------------------------------------
# Control path
# ----------------------------------------------------------------------------

def test_rail_gain_in_either_order():
    low, high = (200.00e6, 350.0e-6), (213.06e6, 371.2e-6)
    assert rail_gain(low, high) == pytest.approx(13.06e6 / 21.2e-6)
    assert rail_gain(high, low) == pytest.approx(13.06e6 / 21.2e-6)


def test_rail_gain_refuses_a_falling_or_flat_curve():
    with pytest.raises(MeasureError):
        rail_gain((213.06e6, 350.0e-6), (200.00e6, 371.2e-6))
    with pytest.raises(MeasureError):
        rail_gain((200e6, 350e-6), (213e6, 350e-6))
    with pytest.raises(MeasureError):
        rail_gain((200e6, float("nan")), (213e6, 371e-6))


def test_control_share_of_the_review_case():
    # 79 pA/sqrt(Hz) at 1 MHz through 13.06 MHz per 21.2 uA:
    # (6.16e11 * 79e-12 / 1e6)^2 / 2 = 1.184e-9
    gain = 13.06e6 / 21.2e-6
    assert control_share(gain, 79e-12, 1e6) == pytest.approx(-89.27, abs=0.01)
    assert control_share(gain, 158e-12, 1e6) - control_share(gain, 79e-12, 1e6) == pytest.approx(6.02, abs=0.01)
    assert control_share(gain, 79e-12, 2e6) - control_share(gain, 79e-12, 1e6) == pytest.approx(-6.02, abs=0.01)


def test_control_share_refuses_a_missing_value():
    with pytest.raises(MeasureError):
        control_share(6e11, None, 1e6)
    with pytest.raises(MeasureError):
        control_share(-6e11, 79e-12, 1e6)


# ----------------------------------------------------------------------------
# Response
# ----------------------------------------------------------------------------

def test_corner_of_one_pole():
    assert corner_frequency(FREQUENCIES, poles(10e6)) == pytest.approx(10e6, rel=0.01)


def test_corner_of_two_equal_poles():
    # |H| = 1 / (1 + x^2) = 1 / sqrt(2) at x^2 = sqrt(2) - 1
    expected = 10e6 * math.sqrt(math.sqrt(2) - 1)
    assert corner_frequency(FREQUENCIES, poles(10e6, 10e6)) == pytest.approx(expected, rel=0.01)


def test_corner_is_relative_to_the_low_frequency_gain():
    assert corner_frequency(FREQUENCIES, 1e-3 * poles(10e6)) == pytest.approx(10e6, rel=0.01)


def test_lag_of_one_pole_and_bound_of_two():
    assert lag_frequency(FREQUENCIES, poles(10e6)) == pytest.approx(10e6, rel=0.01)
    # atan(x / 10) + atan(x / 100) = 45 degrees at x^2 + 110 x = 1000, x = 8.443 MHz
    lag = lag_frequency(FREQUENCIES, poles(100e6, 10e6))
    assert lag == pytest.approx(8.443e6, rel=0.01)
    assert lag < 10e6


def test_flat_or_garbled_response_fails():
    with pytest.raises(MeasureError):
        corner_frequency(FREQUENCIES, np.ones_like(FREQUENCIES))
    with pytest.raises(MeasureError):
        lag_frequency(FREQUENCIES, np.ones_like(FREQUENCIES))
    with pytest.raises(MeasureError):
        corner_frequency(FREQUENCIES[:-1], poles(10e6))
    with pytest.raises(MeasureError):
        corner_frequency(FREQUENCIES[::-1], poles(10e6)[::-1])


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

PERIOD = 5e-9


def impulse_runs(phases, shifts, cycles=3, first=10):
    """Crossings of a reference run and of one whose crossings move by each
    shift after an injection at each phase, with the earlier shifts carried."""
    reference = np.arange(60) * PERIOD
    injected = reference.copy()
    injections, drift = [], 0.0
    for index, (phase, shift) in enumerate(zip(phases, shifts)):
        moment = (first + index * cycles + phase) * PERIOD + drift
        injections.append(moment)
        injected[injected > moment] += shift
        drift += shift
    return reference, injected, np.array(injections)


def test_shifts_and_phases_of_known_injections():
    phases = [0.1, 0.4, 0.7]
    shifts = [20e-12, -15e-12, 5e-12]
    reference, injected, injections = impulse_runs(phases, shifts)
    found_phases, found_shifts, frozen = injection_shifts(reference, injected, injections)
    assert found_phases == pytest.approx(phases, abs=1e-9)
    assert found_shifts == pytest.approx(shifts, abs=1e-16)
    # the frozen moments sit on the reference clock, earlier shifts removed
    assert frozen == pytest.approx([(10 + 3 * index + phase) * PERIOD for index, phase in enumerate(phases)])


def test_runs_that_differ_early_or_settle_too_soon_fail():
    reference, injected, injections = impulse_runs([0.1, 0.4], [20e-12, 10e-12])
    early = injected.copy()
    early[2] += 1e-12
    with pytest.raises(MeasureError):
        injection_shifts(reference, early, injections)
    with pytest.raises(MeasureError):
        injection_shifts(reference, injected, [injections[0], injections[0] + 0.5 * PERIOD])
    with pytest.raises(MeasureError):
        injection_shifts(reference, injected[:-3], injections)


def test_a_later_crossing_is_a_phase_lag():
    # 1 ps at 200 MHz is 1.2566e-3 rad, for 1 fC
    assert sensitivity([1e-12], [1e-15], 200e6)[0] == pytest.approx(-1.2566e12, rel=1e-4)
    assert sensitivity([1e-12], [-1e-15], 200e6)[0] == pytest.approx(1.2566e12, rel=1e-4)
    with pytest.raises(MeasureError):
        sensitivity([1e-12], [0.0], 200e6)


def test_cycle_average_in_any_order():
    phases = np.arange(32) / 32
    values = np.sin(2 * np.pi * phases) ** 2
    assert cycle_average(phases, values) == pytest.approx(0.5)
    order = np.random.default_rng(1).permutation(32)
    assert cycle_average(phases[order], values[order]) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        cycle_average(phases + 0.5, values)


def test_white_noise_through_a_flat_sensitivity():
    # S_phi = h^2 W / (2 pi fm)^2
    phases = np.arange(16) / 16
    isf = np.full(16, 1e12)
    white = np.full(16, 1e-23)
    expected = 1e24 * 1e-23 / (2 * math.pi * 1e6) ** 2
    assert ring_phase_density(phases, isf, white, {}, 1e6) == pytest.approx(expected)
    assert ring_phase_density(phases, isf, white, {}, 2e6) == pytest.approx(expected / 4)


def test_flicker_passes_only_the_mean_sensitivity():
    phases = np.arange(32) / 32
    white = np.zeros(32)
    flicker = {"m1": np.full(32, 4e-22)}
    # a zero-mean ISF passes no flicker, an offset one passes its mean squared
    odd = 1e12 * np.sin(2 * np.pi * phases)
    assert ring_phase_density(phases, odd, white, flicker, 1e6) == pytest.approx(0.0, abs=1e-30)
    offset = odd + 0.5e12
    expected = (0.5e12 * 2e-11) ** 2 / (2 * math.pi * 1e6) ** 2
    assert ring_phase_density(phases, offset, white, flicker, 1e6) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(MeasureError):
        ring_phase_density(phases, offset, white, {"m1": -flicker["m1"]}, 1e6)


# ----------------------------------------------------------------------------
# Sums and figure of merit
# ----------------------------------------------------------------------------

def test_power_sum():
    assert power_sum_db(-100.0, -100.0) == pytest.approx(-96.99, abs=0.01)
    assert power_sum_db(-90.0, -110.0) == pytest.approx(-89.96, abs=0.01)
    with pytest.raises(MeasureError):
        power_sum_db(-90.0, float("nan"))


def test_figure_of_merit():
    # 100 + 20 log10(209) at 1 mW
    assert figure_of_merit(-100.0, 209e6, 1e6, 1e-3) == pytest.approx(146.40, abs=0.01)
    assert figure_of_merit(-100.0, 209e6, 1e6, 2e-3) == pytest.approx(143.39, abs=0.01)
    assert figure_of_merit(-90.0, 209e6, 1e6, 1e-3) == pytest.approx(136.40, abs=0.01)
    with pytest.raises(MeasureError):
        figure_of_merit(-100.0, 209e6, 1e6, 0.0)


# ----------------------------------------------------------------------------
# Noise summary and ring edits
# ----------------------------------------------------------------------------

def test_summary_split():
    white, flicker = split_summary(read_print(CASES / "phase_noise_summary.txt"))
    assert white == pytest.approx(2.7e-23)
    assert flicker["onoise.m.xvco.xs1.xnin.msky130_fd_pr__nfet_01v8"] == pytest.approx(3e-23)
    assert flicker["onoise.m.xvco.xs1.xpin.msky130_fd_pr__pfet_01v8"] == pytest.approx(1e-23)
    assert flicker["onoise_r.xvco.xrf0.rbody"] == 0.0


def test_garbled_or_bare_summary_fails():
    with pytest.raises(MeasureError):
        split_summary(read_print(CASES / "print_garbled.txt"))
    with pytest.raises(MeasureError):
        split_summary({"onoise_spectrum": 1e-22})
    with pytest.raises(MeasureError):
        split_summary({"onoise.m1.1overf": 1e-22})


def test_ring_takes_its_rail_through_a_new_node():
    text = ring_variant((CASES / "ring_vco.spice").read_text(), extra=["vrailmeter vring vring_ring 0"])
    lines = subcircuit_lines(text, "vco")
    stages = [line.split() for line in lines if line.startswith("xs")]
    assert len(stages) == 4
    assert all(words[5] == "vring_ring" for words in stages)
    assert "xpring vring pd vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5" in lines
    assert lines[-1] == "vrailmeter vring vring_ring 0"
    # the stage subcircuit keeps its own port
    assert subcircuit_lines(text, "vco_stage")[1].split()[3] == "vring"


def test_ring_dropped():
    lines = subcircuit_lines(ring_variant((CASES / "ring_vco.spice").read_text(), drop_ring=True), "vco")
    assert not [line for line in lines if line.startswith("xs")]
    assert len(lines) == 2


def test_ring_without_its_stages_fails():
    with pytest.raises(MeasureError):
        ring_variant((CASES / "ring_vco_garbled.spice").read_text())
    with pytest.raises(MeasureError):
        ring_variant((CASES / "ring_vco.spice").read_text(), name="nothing")


def flat_vco(stages=4):
    """A flat extraction's vco: eight transistors a stage, drains and sources
    either way round, a rail mirror finger and a wiring capacitor."""
    lines = [".subckt vco vctrl lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 ib vdd vss",
             "X0 vring pb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5"]
    number = 1
    for stage in range(stages):
        inp, inn, outp, outn = f"r{(stage + 7) % 8}", f"r{(stage + 3) % 8}", f"r{stage}", f"r{stage + 4}"
        for drain, gate in ((outn, inp), (outp, inn), (outp, outn), (outn, outp)):
            lines.append(f"X{number} {drain} {gate} vring vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5")
            lines.append(f"X{number + 1} vss {gate} {drain} vss sky130_fd_pr__nfet_01v8 w=3 l=0.6")
            number += 2
    lines += ["X99 lo0 r0 vss sky130_fd_pr__res_high_po_1p41 l=50", "C0 r0 vring 2.3f", ".ends"]
    return "\n".join(lines) + "\n"


def test_flat_ring_takes_its_rail_through_a_new_node():
    lines = subcircuit_lines(ring_variant(flat_vco(), extra=["vrailmeter vring vring_ring 0"]), "vco")
    ring = [line.split() for line in lines if "fet_01v8" in line and "pb" not in line]
    assert len(ring) == 32
    assert all("vring" not in words[1:4] for words in ring)
    assert sum("vring_ring" in words[1:4] for words in ring) == 16
    assert "x0 vring pb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5" in lines
    assert "c0 r0 vring 2.3f" in lines
    assert "x99 lo0 r0 vss sky130_fd_pr__res_high_po_1p41 l=50" in lines


def test_flat_ring_dropped():
    lines = subcircuit_lines(ring_variant(flat_vco(), drop_ring=True), "vco")
    assert [line.split()[0] for line in lines] == ["x0", "x99", "c0"]


def test_flat_ring_short_of_four_stages_fails():
    with pytest.raises(MeasureError, match="fewer"):
        ring_variant(flat_vco(stages=3))


def test_flat_ring_beside_stage_instances_fails():
    text = flat_vco().replace("C0 r0", "xs1 r7 r3 r0 r4 vring vdd vss vco_stage\nC0 r0")
    with pytest.raises(MeasureError, match="both"):
        ring_variant(text)
