# ----------------------------------------------------------------------------
# test_scratch.py    figures and verdicts read back from signoff runs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from scratch import judged_rows, row_results, sample_figures  # noqa: E402
from measure.wave import MeasureError  # noqa: E402

OUTPUT = """tuning ss_lowrc_cold: f_min_mhz=147.61, lo_edge_deg=93.415
row lo_edge, met on the schematic: 93.4145 degrees (at least 90) at ss_lowrc_cold
row vctrl_current, missed on the schematic: 3504.9 nA (at most 1) at ss_lowrc_cold
row lo_edge_mismatch, met on the schematic: 92.651 degrees (at least 90) at ss_lowrc_cold sample 1; 2 values
row lo_top, not measured: 1 of 1 runs gave no value: at ss_lowrc_cold, no line 'lo_top_deg = number'
"""


def write_samples(out, values):
    for number, value in enumerate(values, start=1):
        folder = out / "spec" / "tuning" / f"ss_lowrc_cold_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"f_min_mhz = {value}\nnote = text\n")


def test_samples_in_order(tmp_path):
    write_samples(tmp_path, [148.5, 146.0, 149.25])
    figures = sample_figures(tmp_path, "tuning", "ss_lowrc_cold", 3)
    assert [sample["f_min_mhz"] for sample in figures] == [148.5, 146.0, 149.25]


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [148.5, 146.0])
    with pytest.raises(MeasureError, match="sample 3"):
        sample_figures(tmp_path, "tuning", "ss_lowrc_cold", 3)


def test_sample_without_figures_fails(tmp_path):
    write_samples(tmp_path, [148.5])
    (tmp_path / "spec" / "tuning" / "ss_lowrc_cold_sample_1" / "post.log").write_text("f_min_mhz = 1.4x\n")
    with pytest.raises(MeasureError):
        sample_figures(tmp_path, "tuning", "ss_lowrc_cold", 1)


def test_row_verdicts():
    assert judged_rows(OUTPUT) == {"lo_edge": "met", "vctrl_current": "missed", "lo_edge_mismatch": "met",
                                   "lo_top": "not measured"}
    verdict, detail = row_results(OUTPUT)["lo_edge_mismatch"]
    assert verdict == "met on the schematic"
    assert detail.startswith("92.651 degrees") and "sample 1;" in detail
