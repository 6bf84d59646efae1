# ----------------------------------------------------------------------------
# test_run_times.py    bench run times from sign-off folders
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

from run_times import RunTimeError, bench_runs, main, run_seconds, table  # noqa: E402

START = 1_800_000_000


def make_run(root, relative, start, seconds, first="run.log.cmd"):
    folder = root / relative
    folder.mkdir(parents=True)
    for name, offset in ((first, 0), ("cells.spice", 0), ("run.log", seconds / 2), ("post.log", seconds)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (start + offset, start + offset))
    return folder


def test_span_of_one_run(tmp_path):
    folder = make_run(tmp_path, "spec/lna/tt", START, 42.0)
    assert run_seconds(folder) == pytest.approx(42.0)


def test_runs_grouped_by_bench(tmp_path):
    make_run(tmp_path, "spec/receiver/tt_channel_mhz_418.0", START, 240.0, first="command.log.cmd")
    make_run(tmp_path, "spec/receiver/ss_cold_channel_mhz_434.0", START, 120.0, first="command.log.cmd")
    make_run(tmp_path, "spec/vco/tt", START + 10, 60.0)
    make_run(tmp_path, "faults/lna_slip", START, 500.0)
    make_run(tmp_path, "faults/lna_slip/run/spec/lna/tt", START, 3.0)
    groups = bench_runs(tmp_path)
    assert sorted(groups) == ["faults/lna_slip/run/spec/lna", "spec/receiver", "spec/vco"]
    assert sorted(groups["spec/receiver"]) == pytest.approx([120.0, 240.0])
    assert groups["spec/vco"] == pytest.approx([60.0])


def test_longest_and_sum_either_order(tmp_path):
    for order, root in (((30.0, 90.0), tmp_path / "a" / "rxfe"), ((90.0, 30.0), tmp_path / "b" / "rxfe")):
        for index, seconds in enumerate(order):
            make_run(root, f"spec/testpath/run{index}", START, seconds)
        (name, key, runs, longest, total), = table([root])
        assert (name, key, runs) == ("rxfe", "spec/testpath", 2)
        assert longest == pytest.approx(1.5)
        assert total == pytest.approx(2.0)


def test_folder_without_spec_fails(tmp_path):
    with pytest.raises(RunTimeError):
        bench_runs(tmp_path)


def test_spec_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "lna" / "tt").mkdir(parents=True)
    with pytest.raises(RunTimeError):
        bench_runs(tmp_path)


def test_run_with_one_file_fails(tmp_path):
    folder = tmp_path / "spec" / "lna" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("x\n")
    with pytest.raises(RunTimeError):
        bench_runs(tmp_path)


def test_missing_folder_exits_non_zero(tmp_path, capsys):
    assert main([str(tmp_path / "nothing")]) == 1
    assert main([]) == 2
