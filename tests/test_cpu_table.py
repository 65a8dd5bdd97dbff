import os
import shutil

import pytest

from kemix import cpu_table, waves

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def place(folder, log, name="run.log", deck=True):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(case(log), os.path.join(folder, name))
    if deck:
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write("* deck\n")


def test_known_answer():
    assert cpu_table.rusage(case("cpu_run.log")) == pytest.approx((2.0, 11.0, 9.0))


def test_last_block_counts(tmp_path):
    # a block printed between analyses holds running totals, so only the last one counts
    with open(case("cpu_run.log")) as handle:
        text = handle.read()
    early = text.replace("Total analysis time (seconds) = 20", "Total analysis time (seconds) = 4")
    early = early.replace("Transient analysis time = 6", "Transient analysis time = 1")
    path = tmp_path / "run.log"
    path.write_text(early + text)
    assert cpu_table.rusage(str(path)) == pytest.approx((2.0, 11.0, 9.0))


def test_garbled_block_fails():
    with pytest.raises(waves.MeasurementError, match="cpu_run_garbled.log"):
        cpu_table.rusage(case("cpu_run_garbled.log"))


def test_missing_block_fails():
    with pytest.raises(waves.MeasurementError, match="cpu_run_no_rusage.log"):
        cpu_table.rusage(case("cpu_run_no_rusage.log"))


def test_missing_line_fails(tmp_path):
    with open(case("cpu_run.log")) as handle:
        text = handle.read()
    path = tmp_path / "run.log"
    path.write_text(text.replace("AC analysis time = 3\n", ""))
    with pytest.raises(waves.MeasurementError, match="AC analysis time"):
        cpu_table.rusage(str(path))


def test_table_of_a_build_folder(tmp_path):
    build = tmp_path / "kemix"
    place(build / "spec" / "gm_trim" / "tt", "cpu_run.log")
    place(build / "spec" / "gm_trim" / "ss", "cpu_run.log")
    command = build / "spec" / "noise" / "tt"
    place(command, "cpu_run.log", "gm.log", deck=False)
    place(command, "cpu_run.log", "tia.log", deck=False)
    place(command, "cpu_command.log", "command.log", deck=False)
    place(command / "ac", "cpu_run.log", "forced.log", deck=False)
    place(build / "spec" / "flow" / "tt", "cpu_command.log", "command.log", deck=False)
    place(build / "faults" / "tia_hold" / "run" / "spec" / "tia_loop" / "ff", "cpu_run.log")

    rows, passed = cpu_table.collect(str(build))
    assert rows == [
        ("gm_trim", None, 2, 2, 4.0, 22.0, 18.0),
        ("noise", None, 1, 3, 6.0, 33.0, 27.0),
        ("tia_loop", "tia_hold", 1, 1, 2.0, 11.0, 9.0),
    ]
    assert passed == {"command.log": 2}
    text = cpu_table.table(rows, passed)
    assert "| gm_trim |  | 2 | 2 | 4.0 | 22.0 | 18.0 | 44.0 |" in text
    assert "| tia_loop | tia_hold | 1 | 1 | 2.0 | 11.0 | 9.0 | 22.0 |" in text
    assert "| all | | 4 | 6 | 12.0 | 66.0 | 54.0 | 132.0 |" in text
    assert "command.log (2)" in text


def test_deck_log_without_rusage_fails(tmp_path):
    build = tmp_path / "kemix"
    place(build / "spec" / "gm_trim" / "tt", "cpu_run.log")
    place(build / "spec" / "gm_trim" / "ss", "cpu_run_no_rusage.log")
    with pytest.raises(waves.MeasurementError, match="ss"):
        cpu_table.collect(str(build))


def test_deck_log_that_is_not_ngspice_fails(tmp_path):
    build = tmp_path / "kemix"
    place(build / "spec" / "gm_trim" / "tt", "cpu_command.log")
    with pytest.raises(waves.MeasurementError, match="not an ngspice log"):
        cpu_table.collect(str(build))


def test_folder_without_runs_fails(tmp_path):
    assert cpu_table.main([str(tmp_path)]) == 1
