import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from steer import (
    RecordError,
    branch_deviation_pct,
    compliance_shift_pct,
    crossing_time,
    gain_error_db,
    overshoot_pct,
    phase_margin_deg,
    settle_time,
)
from steer.benches import measure

CASES = Path(__file__).resolve().parent / "cases"
SLOPE_ERROR_DB = 12 * 20 / math.log(10) * math.log(2) / 4 * 0.02


# gain

def test_exponential_with_known_slope():
    figures = measure("gain", CASES / "gain_exponential")
    assert figures["error_db"] == pytest.approx(SLOPE_ERROR_DB, abs=1e-6)


def test_reversed_code_order():
    forward = measure("gain", CASES / "gain_exponential")
    reverse = measure("gain", CASES / "gain_reversed")
    assert reverse["error_db"] == pytest.approx(forward["error_db"], abs=1e-9)
    assert reverse["worst_code"] in (4, 28)


def test_gain_catches_factor_of_two():
    error, code, output = gain_error_db([20, 16], [5e-6, 5e-6], [[10e-6, 5e-6], [10e-6, 10e-6]])
    assert error == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert (code, output) == (16, 1)


def test_gain_rejects_reversed_current_sign():
    with pytest.raises(RecordError, match="not positive"):
        gain_error_db([16], [5e-6], [[-5e-6]])


# branch and compliance

def test_branch_high_first():
    figures = measure("branch", CASES / "branch_high")
    assert figures["deviation_pct"] == pytest.approx(100 * 0.01 * math.sqrt(4 / 3), abs=1e-6)


def test_branch_low_first():
    figures = measure("branch", CASES / "branch_low")
    assert figures["deviation_pct"] == pytest.approx(-100 * 0.01 * math.sqrt(4 / 3), abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_compliance_worst_in_both_orders(order):
    flat = np.full(10, 5e-6)
    sloped = np.linspace(4.95e-6, 5.05e-6, 10)
    sweeps = [flat, flat, flat, sloped][::order]
    assert compliance_shift_pct(sweeps) == pytest.approx(2.0, abs=1e-9)


# settling and edges

def test_settling_of_exponential():
    tau = 1e-6
    time = np.linspace(0, 20e-6, 20001)
    value = 1 - np.exp(-time / tau)
    assert settle_time(time, value, 0.0, 0.01) == pytest.approx(tau * math.log(100), rel=1e-4)
    assert settle_time(time, value, 0.0, 0.05) == pytest.approx(tau * math.log(20), rel=1e-4)


def test_settling_from_above_and_below_agree():
    tau = 2e-6
    time = np.linspace(0, 40e-6, 4001)
    rising = 1 - np.exp(-time / tau)
    falling = 1 + np.exp(-time / tau)
    assert settle_time(time, falling, 0.0, 0.01) == pytest.approx(
        settle_time(time, rising, 0.0, 0.01), rel=1e-6
    )


def test_unsettled_record_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(RecordError):
        settle_time(time, time * 1e5, 0.0, 0.01, final=2.0)


def test_edge_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    pulse = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert crossing_time(time, pulse, 0.5, rising=True) == pytest.approx(1.5)
    assert crossing_time(time, pulse, 0.5, rising=False) == pytest.approx(3.5)
    with pytest.raises(RecordError):
        crossing_time(time, pulse, 0.5, rising=True, after=2.0)


# wake records

def test_wake_exponential():
    figures = measure("wake", CASES / "wake_exponential")
    assert figures["settle_us"] == pytest.approx(1.5 * math.log(100), abs=0.01)
    assert figures["ready_us"] == pytest.approx(8.0, abs=0.01)
    assert figures["ready_margin_us"] == pytest.approx(6.0 - 1.2 * math.log(20), abs=0.01)
    assert figures["error_db"] == pytest.approx(20 * math.log10(1.01), abs=1e-3)


def test_truncated_waveform_fails():
    with pytest.raises(RecordError, match="truncated"):
        measure("wake", CASES / "wake_truncated")


def test_garbled_record_fails():
    with pytest.raises(RecordError, match="not a number"):
        measure("wake", CASES / "wake_garbled")


def test_missing_record_fails(tmp_path):
    shutil.copy(CASES / "wake_exponential" / "wake_warm.dat", tmp_path)
    with pytest.raises(RecordError, match="not found"):
        measure("wake", tmp_path)


def test_wake_without_ready_edge_fails(tmp_path):
    for path in (CASES / "wake_exponential").iterdir():
        shutil.copy(path, tmp_path)
    record = tmp_path / "wake_cold.dat"
    lines = record.read_text().splitlines()
    header = lines[1].split()
    column = header.index("ready")
    for index in range(2, len(lines)):
        fields = lines[index].split()
        fields[column] = "0"
        lines[index] = " ".join(fields)
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="rising crossing"):
        measure("wake", tmp_path)


# phase margin

def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_two_pole_loop():
    gain, first, second = 1000.0, 1e3, 2e6
    a, b = (2 * np.pi * first) ** 2, (2 * np.pi * second) ** 2
    u = (-(1 / a + 1 / b) + math.sqrt((1 / a + 1 / b) ** 2 - 4 * (1 - gain**2) / (a * b))) / (2 / (a * b))
    omega = math.sqrt(u)
    expected = 180 - math.degrees(math.atan(omega / (2 * np.pi * first)) + math.atan(omega / (2 * np.pi * second)))

    frequency = np.logspace(0, 9, 901)
    margin, crossing = phase_margin_deg(frequency, two_pole(frequency, gain, first, second))
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossing == pytest.approx(omega / (2 * np.pi), rel=0.01)


def test_phase_margin_rejects_swapped_sign():
    frequency = np.logspace(0, 9, 901)
    with pytest.raises(RecordError, match="positive"):
        phase_margin_deg(frequency, -two_pole(frequency, 1000.0, 1e3, 2e6))


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(RecordError, match="never falls"):
        phase_margin_deg(frequency, two_pole(frequency, 1e6, 1e6, 1e7))


# npn collector-emitter voltage (design review DR4)

def test_vce_is_the_largest_of_every_npn():
    assert measure("gain", CASES / "gain_exponential")["vce_max_v"] == pytest.approx(1.10, abs=1e-9)
    assert measure("wake", CASES / "wake_exponential")["vce_max_v"] == pytest.approx(1.10, abs=1e-9)


def test_record_without_vce_fails(tmp_path):
    record = (CASES / "gain_exponential" / "gain.dat").read_text().splitlines()
    trimmed = [" ".join(line.split()[:7]) if not line.startswith("#") else line for line in record]
    (tmp_path / "gain.dat").write_text("\n".join(trimmed) + "\n")
    with pytest.raises(RecordError, match="columns missing: vce_q1"):
        measure("gain", tmp_path)


# wake-up overshoot (first-cut review FC4)

def test_overshoot_of_a_long_bump():
    time = np.linspace(0, 10e-6, 10001)
    value = np.where((time > 2e-6) & (time < 2.5e-6), 1.2, 1.0)
    assert overshoot_pct(time, value, 0.0) == pytest.approx(20.0, abs=0.1)


def test_overshoot_averages_a_nanosecond_spike():
    time = np.linspace(0, 10e-6, 100001)
    value = np.where((time >= 3e-6) & (time < 3.001e-6), 10.0, 1.0)
    assert overshoot_pct(time, value, 0.0) == pytest.approx(9.0, abs=0.2)


def test_overshoot_ignores_what_comes_before_the_start():
    time = np.linspace(0, 10e-6, 10001)
    value = np.where(time < 1e-6, 3.0, 1.0)
    assert overshoot_pct(time, value, 2e-6) == pytest.approx(0.0, abs=1e-9)


def test_overshoot_needs_a_positive_final_and_a_long_record():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(RecordError, match="not positive"):
        overshoot_pct(time, -np.ones(101), 0.0)
    with pytest.raises(RecordError, match="shorter"):
        overshoot_pct(time, np.ones(101), 9.95e-6)


def test_wake_from_below_has_no_overshoot():
    figures = measure("wake", CASES / "wake_exponential")
    assert -1.0 < figures["overshoot_pct"] <= 1e-9


# short wake run and gain spread (FC1, FC2)

def test_settle_bench_reads_its_own_records():
    assert measure("settle", CASES / "settle_exponential") == measure("wake", CASES / "wake_exponential")


def test_settle_bench_does_not_read_wake_records():
    with pytest.raises(RecordError, match="not found"):
        measure("settle", CASES / "wake_exponential")


def test_spread_figures_by_code():
    figures = measure("spread", CASES / "spread_ideal")
    assert sorted(figures) == ["iout0_ua", "iout16_ua", "iout28_ua", "iout31_ua", "iout4_ua"]
    assert figures["iout16_ua"] == pytest.approx(5.0, abs=1e-9)
    assert figures["iout4_ua"] == pytest.approx(0.625, abs=1e-9)


def test_spread_rejects_reversed_sign():
    with pytest.raises(RecordError, match="not positive at code 16"):
        measure("spread", CASES / "spread_reversed_sign")


def test_spread_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="not found"):
        measure("spread", tmp_path)
