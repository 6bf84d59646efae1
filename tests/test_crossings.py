# ----------------------------------------------------------------------------
# test_crossings.py    crossing tables for the verification record
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from crossings import rst_table  # noqa: E402


def line(corner, figure, value, row="vco_low", status="met"):
    return {"corner": corner, "bench": "vco", "figure": f"vco.{figure}", "value": value, "row": row,
            "limit": "at most 201" if row else "", "status": status}


def test_columns_follow_the_corners_given():
    lines = [line("ff_highrc_hot", "f_min_mhz", "188.0"), line("ss_lowrc_hot", "f_min_mhz", "164.2"),
             line("ss_lowrc_hot", "idd_ma", "0.64", row="")]
    table = rst_table(lines, "vco", ["ss_lowrc_hot", "ff_highrc_hot"])
    assert table[1].split() == ["Figure", "Row", "Limit", "ss_lowrc_hot", "ff_highrc_hot"]
    assert table[3].split() == ["f_min_mhz", "vco_low", "at", "most", "201", "164.2", "188"]
    assert table[4].split() == ["idd_ma", "0.64", "not", "run"]
    assert table[0] == table[2] == table[-1]


def test_failed_run_shows_its_status():
    lines = [line("tt", "f_min_mhz", "", status="run failed")]
    assert rst_table(lines, "vco", ["tt"])[3].endswith("run failed")
    assert rst_table(lines, "lna", ["tt"])[3:] == [rst_table(lines, "lna", ["tt"])[0]]
