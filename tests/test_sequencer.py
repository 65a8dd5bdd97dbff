import os

import pytest

from kemix import sequencer
from kemix.waves import MeasurementError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_failures_from_a_good_log():
    text = case("sequencer_tb_good.log")
    assert sequencer.printed_count(text, "failures") == 2
    assert sequencer.failed_checks(text) == [
        "FAIL at 10937.5 ns: dwell p180 lasted 23 cycles, not 24",
        "FAIL at 11062.5 ns: gap of 1 cycles before p270, not 2",
    ]


def test_reset_unknowns_from_a_good_log():
    assert sequencer.printed_count(case("sequencer_reset_good.log"), "reset_unknowns") == 9


def test_log_without_the_line_fails():
    with pytest.raises(MeasurementError, match="no 'failures = N' line"):
        sequencer.printed_count(case("sequencer_tb_no_line.log"), "failures")


def test_other_figure_is_not_taken():
    with pytest.raises(MeasurementError):
        sequencer.printed_count(case("sequencer_tb_good.log"), "reset_unknowns")


def test_garbled_count_fails():
    with pytest.raises(MeasurementError, match="not a count"):
        sequencer.printed_count(case("sequencer_tb_garbled.log"), "failures")


def test_two_lines_fail():
    with pytest.raises(MeasurementError, match="printed 2 times"):
        sequencer.printed_count(case("sequencer_tb_two_lines.log"), "failures")


def test_missing_simulators_fail(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert sequencer.main([str(tmp_path / "run")]) != 0
