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
