"""Judging and comparison in the scripts that run outside CI."""

import importlib.util
import math
import os
import shutil
from pathlib import Path

import pytest

from steer import RecordError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crossings = load("crossings")
startup_step = load("startup_step")


@pytest.fixture
def rows(monkeypatch):
    monkeypatch.chdir(ROOT)
    return crossings.load_rows()


# crossing runs

def test_run_line_and_figures():
    match = crossings.RUN_LINE.match("wake slow_hot code=18: ready_margin_us=1.25, vce_max_v=0.5..0.93")
    assert (match["bench"], match["point"]) == ("wake", "slow_hot")
    assert crossings.parse_at(match["at"]) == {"code": 18.0}
    assert crossings.printed_figures(match["figures"]) == {"ready_margin_us": 1.25, "vce_max_v": 0.93}


def test_garbled_figures_fail():
    with pytest.raises(RecordError, match="unparsed figure"):
        crossings.printed_figures("pm_deg=88.2, crossover_mhz")
    with pytest.raises(RecordError, match="unparsed figure"):
        crossings.printed_figures("pm_deg=eighty")


def test_rows_judge_only_their_own_codes(rows):
    # ready_order holds the default run, ready_order_codes the runs at codes 0, 18 and 31
    lines, failed = crossings.judge("wake", {}, {"ready_margin_us": -0.1}, rows)
    assert failed == 1
    assert "FAIL ready_order " in lines[0] and "ready_order_codes" not in lines[0]
    lines, failed = crossings.judge("wake", {"code": 18.0}, {"ready_margin_us": -0.1}, rows)
    assert failed == 1
    assert "FAIL ready_order_codes" in lines[0]
    lines, failed = crossings.judge("wake", {"code": 5.0}, {"ready_margin_us": -0.1}, rows)
    assert failed == 0 and lines[0].endswith("no row")


def test_figure_at_either_side_of_its_limit(rows):
    assert crossings.judge("startup", {}, {"ready_ramp_v": 0.29}, rows)[1] == 0
    assert crossings.judge("startup", {}, {"ready_ramp_v": 0.31}, rows)[1] == 1
    assert crossings.judge("loop", {"code": 0.0}, {"pm_deg": 50.5}, rows)[1] == 0
    assert crossings.judge("loop", {"code": 0.0}, {"pm_deg": 49.5}, rows)[1] == 1


def test_a_stretch_row_alone_fails_no_figure(rows):
    lines, failed = crossings.judge("gain", {}, {"error_db": 0.3}, rows)
    assert failed == 0
    assert "FAIL gain_error_stretch, stretch" in lines[0]


def test_rows_with_samples_are_not_judged_on_one_run(rows):
    lines, failed = crossings.judge("branch", {}, {"deviation_pct": 5.0}, rows)
    assert failed == 0 and lines[0].endswith("no row")


# step comparison of the 1 ms ramp

def step_folders(tmp_path, monkeypatch, case):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(startup_step, "OUT", tmp_path)
    for label in startup_step.STEPS:
        folder = tmp_path / label / "spec" / "startup" / "tt"
        folder.mkdir(parents=True)
        shutil.copy(CASES / case / "startup_1m.dat", folder)


def test_slow_ramp_events_known_answer(tmp_path, monkeypatch):
    step_folders(tmp_path, monkeypatch, "startup_ramps")
    events = startup_step.slow_ramp_events("coarse")
    moment, level = events["ladder_half"]
    assert moment == pytest.approx(1e-3 + 0.7e-6 * math.log(2), abs=0.02e-6)
    assert level == pytest.approx(3.3, abs=1e-9)
    # the READY bump of 0.12 V stays below the row's limit; READY rises 5 us after the PTAT settles
    moment, level = events["ready_rise"]
    assert moment == pytest.approx(1e-3 + 0.7e-6 * math.log(100) + 5e-6, abs=0.1e-6)


def test_slow_ramp_events_find_ready(tmp_path, monkeypatch):
    step_folders(tmp_path, monkeypatch, "startup_ready_high")
    moment, level = startup_step.slow_ramp_events("fine")["ready_rise"]
    # 0.5 V at 900 us, 0 V at 890 us: 0.3 V is crossed at 896 us
    assert moment == pytest.approx(896e-6, abs=1e-9)
    assert level == pytest.approx(3.3 * 0.896, abs=1e-6)


def test_slow_ramp_events_without_a_record_fail(tmp_path, monkeypatch):
    step_folders(tmp_path, monkeypatch, "startup_ramps")
    (tmp_path / "fine" / "spec" / "startup" / "tt" / "startup_1m.dat").unlink()
    with pytest.raises(RecordError, match="found 0"):
        startup_step.slow_ramp_events("fine")


def test_slow_ramp_events_of_a_garbled_record_fail(tmp_path, monkeypatch):
    step_folders(tmp_path, monkeypatch, "startup_ramps")
    path = tmp_path / "coarse" / "spec" / "startup" / "tt" / "startup_1m.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="not a number"):
        startup_step.slow_ramp_events("coarse")


def test_tolerance_by_unit():
    assert startup_step.tolerance("ramp_1ms_time_us") == 0.2
    assert startup_step.tolerance("vce_max_v") == 0.01
    assert startup_step.tolerance("worst_code") is None


bench_times = load("bench_times")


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
