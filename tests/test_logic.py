# ----------------------------------------------------------------------------
# test_logic.py    controller testbench summaries
# ----------------------------------------------------------------------------

import pytest

from benches.logic import EXPECTED_CHECKS, LogicError, reset_figures, sequence_figures

SEQUENCE = """\
detector reading 16.76 mV, tone less zero
checks = 363
failures = 2
test_ctrl_tb finished
"""

RESET = """\
reset samples 9310 of at least 3200
unknown_outputs = 3
test_ctrl_reset_tb finished
"""


def test_sequence_counts():
    assert sequence_figures(SEQUENCE, expected_checks=363) == (363, 2)
    assert sequence_figures(SEQUENCE, expected_checks=300) == (363, 2)


def test_counts_not_exchanged():
    text = "checks = 40\nfailures = 7\ntest_ctrl_tb finished\n"
    assert sequence_figures(text, expected_checks=40) == (40, 7)


def test_short_run_fails():
    with pytest.raises(LogicError, match="only 363 of 364"):
        sequence_figures(SEQUENCE, expected_checks=364)


def test_short_run_fails_against_bench_count():
    short = EXPECTED_CHECKS - 1
    text = f"checks = {short}\nfailures = 0\ntest_ctrl_tb finished\n"
    with pytest.raises(LogicError, match=f"only {short} of {EXPECTED_CHECKS}"):
        sequence_figures(text)
    full = text.replace(f"checks = {short}", f"checks = {EXPECTED_CHECKS}")
    assert sequence_figures(full) == (EXPECTED_CHECKS, 0)


def test_timed_out_run_fails():
    text = "checks = 10\nfailures = 0\ntest_ctrl_tb timed out\n"
    with pytest.raises(LogicError):
        sequence_figures(text, expected_checks=1)


def test_missing_summary_fails():
    with pytest.raises(LogicError, match="summary"):
        sequence_figures(SEQUENCE.replace("test_ctrl_tb finished\n", ""), expected_checks=1)


@pytest.mark.parametrize("line", ["failures = 2\n", "checks = 363\n"])
def test_missing_count_fails(line):
    with pytest.raises(LogicError, match="found 0"):
        sequence_figures(SEQUENCE.replace(line, ""), expected_checks=1)


@pytest.mark.parametrize("garbled", ["failures = x", "failures = -2", "failures = 2.5", "failures = "])
def test_garbled_count_fails(garbled):
    with pytest.raises(LogicError):
        sequence_figures(SEQUENCE.replace("failures = 2", garbled), expected_checks=1)


def test_repeated_count_fails():
    with pytest.raises(LogicError, match="found 2"):
        sequence_figures(SEQUENCE + "failures = 0\n", expected_checks=1)


def test_reset_count():
    assert reset_figures(RESET) == 3
    assert reset_figures(RESET.replace("= 3", "= 0")) == 0


def test_reset_stopped_early_fails():
    with pytest.raises(LogicError):
        reset_figures("test_ctrl_reset_tb stopped early\nunknown_outputs = 0\ntest_ctrl_reset_tb finished\n")


def test_reset_garbled_fails():
    with pytest.raises(LogicError):
        reset_figures(RESET.replace("unknown_outputs = 3", "unknown_outputs = nan"))
    with pytest.raises(LogicError):
        reset_figures("")
