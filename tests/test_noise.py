# ----------------------------------------------------------------------------
# test_noise.py    noise figure formula and summary sums
# ----------------------------------------------------------------------------

import math

import pytest

from measure.noise import (commutated_flicker, noise_figure_db, noise_shares, source_density,
                           summary_density)
from measure.wave import MeasureError


def test_source_at_290_kelvin():
    # 4 k T R for 50 ohm at 290 K
    assert source_density() == pytest.approx(8.0055e-19, rel=1e-4)
    assert source_density(kelvin=343.15) / source_density() == pytest.approx(343.15 / 290)


def test_noiseless_receiver_is_0_db():
    source = source_density()
    assert noise_figure_db(source, 1e-30, 0.0, 100.0, 1.0, source) == pytest.approx(0.0, abs=1e-9)


def test_baseband_share_is_double_sideband():
    # baseband noise equal to 2 G^2 S_src adds exactly one source's worth
    source = source_density()
    gain = 1000.0
    figure = noise_figure_db(source, 2 * gain ** 2 * source, 0.0, gain, 1.0, source)
    assert figure == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_matched_port_refers_output_to_the_emf():
    # a matched port carries half the EMF, so the gain from the EMF is half
    # the port gain and a baseband density of 2 (G/2)^2 S_src adds one source
    source = source_density()
    port_gain = 400.0
    baseband = 2 * (port_gain / 2) ** 2 * source
    figure = noise_figure_db(source, baseband, 0.0, port_gain, 0.5, source)
    assert figure == pytest.approx(10 * math.log10(2), abs=1e-9)
    shares = noise_shares(source, baseband, baseband, port_gain, 0.5, source)
    assert shares == pytest.approx({"rf": 0.0, "baseband": 1.0, "switch": 1.0})


def test_switch_term_adds_like_baseband():
    source = source_density()
    gain = 300.0
    both = noise_figure_db(source, gain ** 2 * source, gain ** 2 * source, gain, 1.0, source)
    assert both == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_rf_share_against_the_source():
    source = source_density()
    shares = noise_shares(3 * source, 1e-30, 0.0, 100.0, 0.5, source)
    assert shares["rf"] == pytest.approx(2.0)


def test_commutated_flicker_known():
    # 2 * 60 uA * 1 uV / (1e9 V/s * 5 ns) = 24 pA/rtHz
    density = commutated_flicker(60e-6, 1e-12, 1e9, 5e-9, 4e3, 8.0)
    assert density == pytest.approx(8 * (24e-12 * 4e3 * 8.0) ** 2, rel=1e-9)
    # a steeper LO halves the current noise and quarters the density
    assert commutated_flicker(60e-6, 1e-12, 2e9, 5e-9, 4e3, 8.0) == pytest.approx(density / 4)


def test_commutated_flicker_rejects_zero():
    with pytest.raises(MeasureError):
        commutated_flicker(60e-6, 1e-12, 0.0, 5e-9, 4e3, 8.0)


def test_noise_figure_rejects_negative():
    with pytest.raises(MeasureError):
        noise_figure_db(-1.0, 1e-15, 0.0, 100.0, 0.5, source_density())


def test_noise_figure_rejects_port_ratio_out_of_range():
    for ratio in (0.0, -0.5, 2.0):
        with pytest.raises(MeasureError):
            noise_figure_db(source_density(), 1e-15, 0.0, 100.0, ratio, source_density())


SUMMARY = {
    "frequency": 1e5,
    "onoise_spectrum": 9.0,
    "onoise.m.xcore.xi0p.msky130_fd_pr__nfet_01v8": 4.5,
    "onoise.m.xcore.xi0p.msky130_fd_pr__nfet_01v8.1overf": 4.0,
    "onoise.m.xcore.xi0p.msky130_fd_pr__nfet_01v8.id": 0.5,
    "onoise.m.xcore.xgp.msky130_fd_pr__nfet_01v8.1overf": 2.0,
    "onoise_r.xload.xrip": 1.5,
}
SWITCH = r"\.xcore\.x[iq]\d[pn]\..*\.1overf$"
PAIR = r"\.xcore\.xg[pn]\..*\.1overf$"


def test_summary_leaves_out_flicker():
    assert summary_density(SUMMARY, [SWITCH, PAIR]) == pytest.approx(3.0)
    assert summary_density(SUMMARY, [PAIR]) == pytest.approx(7.0)
    assert summary_density(SUMMARY, []) == pytest.approx(9.0)


def test_summary_needs_every_pattern():
    with pytest.raises(MeasureError):
        summary_density(SUMMARY, [r"xcore\.xnothing"])


def test_summary_needs_total():
    with pytest.raises(MeasureError):
        summary_density({"onoise.m.x1.1overf": 1.0}, [])


def test_summary_rejects_more_left_out_than_total():
    with pytest.raises(MeasureError):
        summary_density({"onoise_spectrum": 1.0, "onoise.m.xa.1overf": 2.0}, [r"\.xa\."])
