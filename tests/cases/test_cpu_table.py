import importlib.util
import os
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[2] / "scripts" / "cpu_table.py"
spec = importlib.util.spec_from_file_location("cpu_table", SCRIPT)
cpu_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_table)


def fake_run(folder, seconds, start=1_000_000.0, log="run.log"):
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    (folder / log).write_text("x = 1\n")
    os.utime(folder / f"{log}.cmd", (start, start))
    os.utime(folder / log, (start + seconds, start + seconds))


def test_sums_runs_and_longest(tmp_path):
    fake_run(tmp_path / "spec" / "channel" / "tt_1v80_27", 120)
    fake_run(tmp_path / "spec" / "channel" / "ff_1v98_105_sample_1", 240)
    fake_run(tmp_path / "spec" / "trim" / "ss_1v62_m40", 30)
    fake_run(tmp_path / "faults" / "bad" / "run" / "spec" / "latch_timing" / "tt_1v80_27", 6)
    (tmp_path / "faults" / "bad" / "run.log.cmd").write_text("signoff run\n")
    table = cpu_table.bench_times(tmp_path)
    assert table["channel"] == [2, pytest.approx(6.0), pytest.approx(4.0)]
    assert table["trim"] == [1, pytest.approx(0.5), pytest.approx(0.5)]
    assert table["latch_timing (fault bad)"][0] == 1
    assert len(table) == 3


def test_longest_in_either_order(tmp_path):
    fake_run(tmp_path / "a" / "spec" / "channel" / "one", 300)
    fake_run(tmp_path / "a" / "spec" / "channel" / "two", 60)
    fake_run(tmp_path / "b" / "spec" / "channel" / "one", 60)
    fake_run(tmp_path / "b" / "spec" / "channel" / "two", 300)
    assert cpu_table.bench_times(tmp_path / "a")["channel"][2] == pytest.approx(5.0)
    assert cpu_table.bench_times(tmp_path / "b")["channel"][2] == pytest.approx(5.0)


def test_missing_log_fails(tmp_path):
    folder = tmp_path / "spec" / "trim" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_times(tmp_path)


def test_command_bench_counts(tmp_path):
    fake_run(tmp_path / "spec" / "trim" / "tt_1v80_27", 30, log="command.log")
    fake_run(tmp_path / "spec" / "channel" / "tt_1v80_27", 120)
    table = cpu_table.bench_times(tmp_path)
    assert table["trim"] == [1, pytest.approx(0.5), pytest.approx(0.5)]
    assert table["channel"][0] == 1


def test_empty_run_fails(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_times(tmp_path)


def test_ci_times(tmp_path):
    path = tmp_path / "ci_time.txt"
    path.write_text("wall_s = 1200\ncpu_s = 7200\n")
    assert cpu_table.read_ci(path) == (20.0, 120.0)
    path.write_text("wall_s = 1200\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.read_ci(path)
    with pytest.raises(cpu_table.TableError):
        cpu_table.read_ci(tmp_path / "absent.txt")


def test_log_older_than_command_fails(tmp_path):
    fake_run(tmp_path / "spec" / "channel" / "tt_1v80_27", -5)
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_times(tmp_path)
