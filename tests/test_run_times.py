"""Known answers for tools/run_times.py."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from run_times import RunTimeError, main, report, run_minutes  # noqa: E402


def make_run(root, name, start, end, log="run.log"):
    folder = root / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    (folder / log).write_text("done\n")
    os.utime(folder / f"{log}.cmd", (start, start))
    os.utime(folder / log, (end, end))


def test_minutes_known_answer(tmp_path):
    print("two runs of 90 s and 30 min")
    make_run(tmp_path, "spec/offset/tt/3", 1000.0, 1090.0)
    make_run(tmp_path, "spec/rx_carrier/ss", 2000.0, 3800.0)
    runs = run_minutes(tmp_path)
    assert runs["spec/offset/tt/3"] == pytest.approx(1.5)
    assert runs["spec/rx_carrier/ss"] == pytest.approx(30.0)


@pytest.mark.parametrize("order", [(10.0, 30.0), (30.0, 10.0)])
def test_report_worst_first_and_marks_in_both_orders(order):
    runs = {"a": order[0], "b": order[1]}
    lines = report(runs, 25, 35)
    worst = "a" if order[0] > order[1] else "b"
    assert lines[1].endswith(f"{worst}  over the 25 minute limit for one run")
    assert "over" not in lines[2]
    assert lines[-1].startswith("   40.00  sum of 2 runs") and lines[-1].endswith("over the 35 minute limit")


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "spec/power/tt", 0.0, 60.0)
    (tmp_path / "spec/power/tt/run.log").unlink()
    with pytest.raises(RunTimeError):
        run_minutes(tmp_path)


def test_garbled_times_and_empty_folder_fail(tmp_path):
    make_run(tmp_path, "spec/power/tt", 100.0, 50.0)
    with pytest.raises(RunTimeError):
        run_minutes(tmp_path)
    assert main([str(tmp_path / "absent")]) == 2
    (tmp_path / "empty").mkdir()
    assert main([str(tmp_path / "empty")]) == 2


def test_command_benches_count_and_nested_runs_do_not(tmp_path):
    print("a command bench counts; a fault's nested signoff run counts only through its runs")
    make_run(tmp_path, "spec/model_gain/tt", 0.0, 420.0, log="command.log")
    make_run(tmp_path, "faults/f1", 0.0, 600.0)
    make_run(tmp_path, "faults/f1/run/spec/amp_stb/tt", 10.0, 70.0)
    make_run(tmp_path, "faults/f1/run/spec/ber/ss", 10.0, 130.0, log="command.log")
    runs = run_minutes(tmp_path)
    assert runs == {"spec/model_gain/tt": pytest.approx(7.0),
                    "faults/f1/run/spec/amp_stb/tt": pytest.approx(1.0),
                    "faults/f1/run/spec/ber/ss": pytest.approx(2.0)}


def test_missing_command_log_fails(tmp_path):
    make_run(tmp_path, "spec/ber/tt", 0.0, 60.0, log="command.log")
    (tmp_path / "spec/ber/tt/command.log").unlink()
    with pytest.raises(RunTimeError):
        run_minutes(tmp_path)
