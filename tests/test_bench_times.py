"""Bench wall times from the run folders, as CI prints them."""

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("bench_times", ROOT / "tools" / "bench_times.py")
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def touched(path, moment):
    path.write_text("")
    os.utime(path, (moment, moment))


@pytest.mark.parametrize("kind", ["run", "command"])
def test_bench_time_of_a_deck_and_of_a_command(tmp_path, kind):
    touched(tmp_path / f"{kind}.log.cmd", 1000.0)
    touched(tmp_path / f"{kind}.log", 1030.0)
    touched(tmp_path / "post.log", 1042.0)
    assert bench_times.run_seconds(tmp_path) == pytest.approx(42.0)


def test_bench_time_without_a_start_fails(tmp_path):
    touched(tmp_path / "run.log", 1030.0)
    with pytest.raises(SystemExit, match="no command or log to time"):
        bench_times.run_seconds(tmp_path)


def test_runs_of_the_spec_and_fault_checks(tmp_path):
    for folder, start, end in [("spec/wake/tt_code_16.0", 1000.0, 1090.0),
                               ("spec/wake/slow_code_16.0", 1000.0, 1030.0),
                               ("faults/pre_from_vdd", 1990.0, 2030.0),
                               ("faults/pre_from_vdd/run/spec/pd/fast", 2000.0, 2020.0)]:
        path = tmp_path / "macro" / folder
        path.mkdir(parents=True)
        touched(path / "run.log.cmd", start)
        touched(path / "post.log", end)
    times = bench_times.bench_times("macro", build=tmp_path)
    assert times[("spec", "wake", "tt")] == [pytest.approx(90.0)]
    assert times[("spec", "wake", "slow")] == [pytest.approx(30.0)]
    assert times[("fault pre_from_vdd", "pd", "fast")] == [pytest.approx(20.0)]
    assert len(times) == 3


def test_no_run_folders_fail(tmp_path):
    (tmp_path / "macro" / "spec").mkdir(parents=True)
    with pytest.raises(SystemExit, match="no run to time"):
        bench_times.bench_times("macro", build=tmp_path)


def test_cpu_time_of_make_test(tmp_path):
    path = tmp_path / "make_test.time"
    path.write_text("1200.5 7000.25 99.75\n")
    assert bench_times.read_cpu(path) == (pytest.approx(1200.5), pytest.approx(7100.0))


@pytest.mark.parametrize("text", ["", "1200.5 7000.25\n", "1200.5 x 99.75\n"])
def test_garbled_cpu_time_fails(tmp_path, text):
    path = tmp_path / "make_test.time"
    path.write_text(text)
    with pytest.raises(SystemExit):
        bench_times.read_cpu(path)


def test_cpu_time_of_a_failed_make_test(tmp_path):
    path = tmp_path / "make_test.time"
    path.write_text("Command exited with non-zero status 2\n2516.61 13263.70 42.73\n")
    assert bench_times.read_cpu(path) == (pytest.approx(2516.61), pytest.approx(13306.43))
