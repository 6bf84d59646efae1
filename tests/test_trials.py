# ----------------------------------------------------------------------------
# test_trials.py    linearity trial patches and their figures
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from iip3_trials import TRIALS, point_figures  # noqa: E402

PATCHES = sorted(TRIALS.glob("*.patch"))


def test_three_trials():
    assert len(PATCHES) == 3


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_circuits(patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_no_design(patch):
    assert patch.read_text().startswith("Linearity trial, not part of the design")


def test_figures_by_point(tmp_path):
    for point, text in (("tt_channel_mhz_402", "receiver: step\nnf_dsb_db = 8.1\ncg_db = 51.8\n"),
                        ("tt_channel_mhz_434", "nf_dsb_db = 9.9\nnote = text\n")):
        folder = tmp_path / "spec" / "receiver" / point
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    points = point_figures(tmp_path, "receiver")
    assert points == {"tt_channel_mhz_402": {"nf_dsb_db": 8.1, "cg_db": 51.8},
                      "tt_channel_mhz_434": {"nf_dsb_db": 9.9}}


def test_point_without_figures_is_empty(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("model: the fit stopped\n")
    assert point_figures(tmp_path, "model") == {"tt": {}}
