import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "doc"))
import cpu_table  # noqa: E402


def run_folder(root, relative, text, name="run.log", span=None):
    folder = root / relative
    folder.mkdir(parents=True)
    command = folder / f"{name}.cmd"
    log = folder / name
    command.write_text("cd here && ngspice -b run.sp\n")
    log.write_text(text)
    if span is not None:
        os.utime(command, (1000.0, 1000.0))
        os.utime(log, (1000.0 + span, 1000.0 + span))


@pytest.fixture
def tree(tmp_path):
    run_folder(tmp_path, "sonzero/spec/loop/tt", "Total analysis time (seconds) = 3.0\nx = 1\n"
               "Total analysis time (seconds) = 7.5\n")
    run_folder(tmp_path, "sonzero/spec/loop/slow_hot", "Total analysis time (seconds) = 2.5\n")
    run_folder(tmp_path, "sonzero/spec/model/tt", "noise_error_db = 0.1\n", name="command.log", span=60)
    run_folder(tmp_path, "sonzero/faults/replica_ratio/run/spec/loop/tt", "Total analysis time (seconds) = 5\n")
    run_folder(tmp_path, "comparator/spec/calibration/tt_sample_1", "Total analysis time (seconds) = 40\n")
    run_folder(tmp_path, "comparator/spec/calibration/tt_sample_2", "Total analysis time (seconds) = 30\n")
    run_folder(tmp_path, "sonzero.sim.loop/spec/loop/tt", "Total analysis time (seconds) = 99\n")
    return tmp_path


def test_sums_the_last_analysis_time_of_each_run(tree):
    rows = cpu_table.table(cpu_table.runs(tree))
    found = {(row[0], row[1], row[2]): (row[3], row[4], row[5]) for row in rows}
    assert found[("sonzero", "loop", None)] == (2, pytest.approx(10.0), True)
    assert found[("sonzero", "loop", "replica_ratio")] == (1, pytest.approx(5.0), True)
    assert found[("sonzero", "model", None)] == (1, pytest.approx(60.0), False)
    assert found[("comparator", "calibration", None)] == (2, pytest.approx(70.0), True)
    # a designer's signoff sim folder is not part of the run
    assert len(found) == 4


def test_whole_circuit_first_then_longest_first(tree):
    rows = cpu_table.table(cpu_table.runs(tree))
    assert [(row[0], row[1]) for row in rows] == [
        ("sonzero", "model"), ("sonzero", "loop"), ("sonzero", "loop"), ("comparator", "calibration")]
    reversed_rows = cpu_table.table(list(reversed(cpu_table.runs(tree))))
    assert [row[4] for row in reversed_rows] == [row[4] for row in rows]


def test_rest_adds_up_to_the_printed_figure(tree):
    text = cpu_table.markdown(cpu_table.table(cpu_table.runs(tree)), printed=200)
    assert "| | the rest: installs, builds, tests, rules, DRC, LVS, extraction | | 55 |" in text
    assert "| `sonzero` | model (start to end) | 1 | 60 |" in text
    with pytest.raises(cpu_table.RunError):
        cpu_table.markdown(cpu_table.table(cpu_table.runs(tree)), printed=100)


def test_garbled_and_missing_inputs_fail(tmp_path):
    run_folder(tmp_path, "sonzero/spec/loop/tt", "Total analysis time (seconds) = many\n")
    with pytest.raises(cpu_table.RunError):
        cpu_table.runs(tmp_path)
    with pytest.raises(cpu_table.RunError):
        cpu_table.runs(tmp_path / "absent")
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(cpu_table.RunError):
        cpu_table.runs(empty)
