# ----------------------------------------------------------------------------
# test_datasheet_tables.py    spread of sign-off values for the datasheet
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

from datasheet_tables import (TableError, bench_runs, configuration_of, printed_figures,  # noqa: E402
                              read_values, spread, worst)

GAIN = [("tt channel_mhz=402", 51.8), ("tt channel_mhz=434", 51.5), ("ss_hot channel_mhz=402", 50.9),
        ("ff_hot channel_mhz=434", 45.4)]


def test_spread_known():
    least, typical, greatest, place, note = spread(GAIN, low=28)
    assert (least, greatest) == (45.4, 51.8)
    # tt has no 418 MHz run here, so the worse tt channel is typical
    assert typical == 51.5
    assert place == "ff_hot channel_mhz=434"
    assert note == ""


def test_spread_prefers_centre_channel():
    points = GAIN + [("tt channel_mhz=418", 51.6), ("tt channel_mhz=418 sample 2", 49.0)]
    assert spread(points, low=28)[1] == 51.6


def test_spread_of_samples_alone_is_their_mean():
    points = [("tt sample 1", 2.0), ("tt sample 2", 4.0)]
    _, typical, _, place, note = spread(points, low=1)
    assert typical == pytest.approx(3.0)
    assert place == "tt sample 1"
    assert note == "mean of 2 samples"


def test_worst_in_both_orders():
    # a lower limit picks the lowest, an upper limit the highest
    for points in ([("a", 3.0), ("b", 5.0)], [("b", 5.0), ("a", 3.0)]):
        assert worst(points, 1, None) == ("a", 3.0)
        assert worst(points, None, 10) == ("b", 5.0)


def test_worst_between_two_limits():
    for points in ([("low", 87.0), ("high", 94.0)], [("high", 94.0), ("low", 87.0)]):
        assert worst(points, 85, 95) == ("high", 94.0)


def test_read_values(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\ns11,ff_cold,-16.08,dB,schematic\ns11,tt,-21.4,dB,schematic\n")
    assert read_values(tmp_path) == [("s11", "ff_cold", -16.08, "dB", "schematic"),
                                     ("s11", "tt", -21.4, "dB", "schematic")]


def test_garbled_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ns11,tt,minus twenty,dB,x\n")
    with pytest.raises(TableError):
        read_values(tmp_path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(TableError):
        read_values(tmp_path)


def test_no_points_fail():
    with pytest.raises(TableError):
        spread([])


def test_bench_runs(tmp_path):
    for name, text in (("tt_channel_mhz_418_sample_3", "cg_db = 51.2\n"),
                       ("ss_hot_channel_mhz_402.0", "receiver: step\ncg_db = 50.9\nnf_dsb_db = 9.1\n")):
        (tmp_path / "spec" / "receiver" / name).mkdir(parents=True)
        (tmp_path / "spec" / "receiver" / name / "command.log").write_text(text)
    runs = bench_runs(tmp_path, "receiver")
    assert ("ss_hot", 402.0, None, {"cg_db": 50.9, "nf_dsb_db": 9.1}) in runs
    assert ("tt", 418.0, 3, {"cg_db": 51.2}) in runs


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("cg_db = 5l.2\n")
    with pytest.raises(TableError):
        printed_figures(log)
    with pytest.raises(TableError):
        printed_figures(tmp_path / "missing.log")


def test_configuration_from_report_or_given(tmp_path):
    assert configuration_of(tmp_path, {"name": "rxfe_core"}, None) == "signoff/rxfe_core.toml"
    assert configuration_of(tmp_path, None, "signoff/rxfe.toml") == "signoff/rxfe.toml"
    with pytest.raises(TableError):
        configuration_of(tmp_path, None, None)


def test_source_names_the_extracted_cells(tmp_path):
    from datasheet_tables import source_of
    cases = Path(__file__).resolve().parent / "cases"
    for bench, case in (("receiver", "cells_extracted.spice"), ("lna", "cells_schematic.spice")):
        run = tmp_path / "spec" / bench / "tt"
        run.mkdir(parents=True)
        (run / "cells.spice").write_text((cases / case).read_text())
    assert source_of(tmp_path, "receiver").startswith("the extracted mixer_core and")
    assert source_of(tmp_path, "lna") == "the schematics"
    assert source_of(tmp_path, "tuning") == "no run of that bench"
    (tmp_path / "spec" / "vco" / "tt").mkdir(parents=True)
    with pytest.raises(Exception, match="no cells.spice"):
        source_of(tmp_path, "vco")


def write_receiver_run(root, name, figures):
    run = root / "spec" / "receiver" / name
    run.mkdir(parents=True)
    (run / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))


def test_vco_gain_table_orders_corners_and_skips_samples(tmp_path):
    from datasheet_tables import vco_gain_table
    figures = {"vctrl_v": 0.655, "kvco_mhz_per_v": 134.0, "settled_runs": 1, "corrections": 0}
    write_receiver_run(tmp_path, "ss_cold_channel_mhz_434.0", dict(figures, kvco_mhz_per_v=101.0, corrections=2))
    write_receiver_run(tmp_path, "tt_channel_mhz_418.0", figures)
    write_receiver_run(tmp_path, "tt_channel_mhz_418.0_sample_1", dict(figures, kvco_mhz_per_v=999.0))
    text = "\n".join(vco_gain_table(tmp_path))
    assert "999" not in text
    assert text.index("134.0") < text.index("101.0")
    row = next(line for line in text.splitlines() if line.startswith("| ss_cold"))
    assert row.replace("|", " ").split() == ["ss_cold", "434", "0.655", "101.0", "1", "2"]


def test_vco_gain_table_fails_without_the_gain(tmp_path):
    from datasheet_tables import vco_gain_table
    write_receiver_run(tmp_path, "tt_channel_mhz_418.0", {"vctrl_v": 0.655})
    with pytest.raises(TableError):
        vco_gain_table(tmp_path)
