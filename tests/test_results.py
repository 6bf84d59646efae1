# ----------------------------------------------------------------------------
# test_results.py    netlist labels of the README results
# ----------------------------------------------------------------------------

import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

from results import ResultsError, bench_netlist, netlist_words, read_cells, table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def run_folder(tmp_path, runs):
    """A made-up run folder, each (bench, run, case) holding that cells.spice."""
    for bench, run, case in runs:
        folder = tmp_path / "spec" / bench / run
        folder.mkdir(parents=True)
        if case is not None:
            shutil.copy(CASES / case, folder / "cells.spice")
    return tmp_path


# ----------------------------------------------------------------------------
# cells.spice
# ----------------------------------------------------------------------------

def test_extracted_cell_is_named():
    bench, cells = read_cells(CASES / "cells_extracted.spice")
    assert bench == "receiver"
    assert cells == {"mixer_core": True, "lna": False, "vco": False}
    assert netlist_words(cells) == "extracted mixer_core"


def test_schematic_only():
    bench, cells = read_cells(CASES / "cells_schematic.spice")
    assert bench == "lna"
    assert cells == {"lna": False, "peak_detector": False}
    assert netlist_words(cells) == "schematic"


def test_project_extraction_counts_as_extracted():
    bench, cells = read_cells(CASES / "cells_own.spice")
    assert bench == "tuning"
    assert cells == {"vco": True, "mixer_core": True, "mixer_bias": False}
    assert netlist_words(cells) == "extracted mixer_core and vco"


def test_two_extracted_cells_in_either_order():
    assert netlist_words({"vco": True, "mixer_core": True, "lna": False}) == "extracted mixer_core and vco"
    assert netlist_words({"mixer_core": True, "vco": True}) == "extracted mixer_core and vco"


def test_garbled_cells_fail():
    with pytest.raises(ResultsError, match="inside mixer_core"):
        read_cells(CASES / "cells_garbled.spice")


def test_file_without_its_title_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join((CASES / "cells_extracted.spice").read_text().splitlines(True)[1:]))
    with pytest.raises(ResultsError, match="does not begin"):
        read_cells(path)


def test_unknown_source_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "cells_extracted.spice").read_text().replace("extracted by Magic", "drawn"))
    with pytest.raises(ResultsError, match="unknown source"):
        read_cells(path)


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def test_bench_label_from_its_runs(tmp_path):
    folder = run_folder(tmp_path, [("receiver", "tt_channel_mhz_418.0", "cells_extracted.spice"),
                                   ("receiver", "ff_hot_channel_mhz_434.0", "cells_extracted.spice"),
                                   ("lna", "tt", "cells_schematic.spice")])
    assert bench_netlist(folder, "receiver") == "extracted mixer_core"
    assert bench_netlist(folder, "lna") == "schematic"


def test_missing_cells_fail(tmp_path):
    folder = run_folder(tmp_path, [("lna", "tt", "cells_schematic.spice"), ("lna", "ss_cold", None)])
    with pytest.raises(ResultsError, match="no cells.spice"):
        bench_netlist(folder, "lna")


def test_bench_with_no_run_fails(tmp_path):
    with pytest.raises(ResultsError, match="no run of bench"):
        bench_netlist(tmp_path, "testpath")


def test_cells_of_another_bench_fail(tmp_path):
    folder = run_folder(tmp_path, [("testpath", "tt", "cells_extracted.spice")])
    with pytest.raises(ResultsError, match="bench receiver, not testpath"):
        bench_netlist(folder, "testpath")


def test_runs_that_disagree_fail(tmp_path):
    folder = tmp_path
    for run, case in (("tt", "cells_schematic.spice"), ("ff_hot", "cells_extracted.spice")):
        path = folder / "spec" / "lna" / run
        path.mkdir(parents=True)
        text = (CASES / case).read_text().replace("bench receiver", "bench lna")
        (path / "cells.spice").write_text(text)
    with pytest.raises(ResultsError, match="different netlists"):
        bench_netlist(folder, "lna")


def report(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"name": "rxfe", "verdict": "PASS",
                                "checks": {"spec": {"items": items, "notes": []}}}))
    return path


def test_table_names_each_row(tmp_path):
    run_folder(tmp_path, [("lna", "tt", "cells_schematic.spice")])
    path = report(tmp_path, [
        {"name": "lna_gain", "status": "pass", "text": "20.33 dB (at least 16) at tt"},
        {"name": "logic_bench", "status": "pass", "text": "0 (at most 0) at tt"}])
    lines = table(path)
    assert "| lna_gain | at least 16 | 20.33 dB | tt | schematic | met | lna |" in lines
    assert "| logic_bench | at most 0 | 0 | tt | RTL in Icarus | met | logic |" in lines


def test_table_without_cells_fails(tmp_path):
    path = report(tmp_path, [{"name": "lna_gain", "status": "pass", "text": "20.33 dB (at least 16) at tt"}])
    with pytest.raises(ResultsError):
        table(path)


def test_schematic_item_takes_its_rows_bench(tmp_path):
    run_folder(tmp_path, [("lna", "tt", "cells_schematic.spice")])
    path = report(tmp_path, [
        {"name": "lna_gain", "status": "fail", "text": "cell lna has no layout yet", "pending": "not drawn"},
        {"name": "lna_gain/schematic", "status": "pass", "text": "20.33 dB (at least 16) at tt"}])
    lines = table(path)
    assert "| lna_gain/schematic | at least 16 | 20.33 dB | tt | schematic | met | lna |" in lines
    assert "| lna_gain |  |  |  |  | open: not drawn | lna |" in lines
