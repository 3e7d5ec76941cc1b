import math
import shutil
import tomllib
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
from steer.measure import drift, last_rise, ready_while_unsettled
from steer.records import read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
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


def row_limit(name):
    rows = tomllib.loads((ROOT / "signoff" / "binary_steer.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)["max"]


def copy_case(name, folder):
    for path in (CASES / name).iterdir():
        shutil.copy(path, folder)


def edit_column(path, column, value, keep):
    """Set one column of a record to value on the data rows whose first field passes keep."""
    lines = path.read_text().splitlines()
    header = next(line for line in lines if not line.startswith("#")).split()
    index = header.index(column)
    for number, line in enumerate(lines):
        fields = line.split()
        if line.startswith("#") or fields == header or not keep(float(fields[0])):
            continue
        fields[index] = f"{value:.9e}"
        lines[number] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


# npn collector-emitter voltage (design review DR4)

def test_vce_is_the_largest_of_every_npn():
    assert measure("gain", CASES / "gain_exponential")["vce_max_v"] == pytest.approx(1.10, abs=1e-9)
    assert measure("wake", CASES / "wake_exponential")["vce_max_v"] == pytest.approx(1.10, abs=1e-9)


def test_vce_min_is_the_smallest_of_every_npn():
    assert measure("gain", CASES / "gain_exponential")["vce_min_v"] == pytest.approx(0.70, abs=1e-9)
    assert measure("wake", CASES / "wake_exponential")["vce_min_v"] == pytest.approx(0.70, abs=1e-9)


def test_vce_min_leaves_the_ref_diodes_out(tmp_path):
    copy_case("gain_exponential", tmp_path)
    edit_column(tmp_path / "gain.dat", "vce_ref_lower", 0.5, lambda code: True)
    figures = measure("gain", tmp_path)
    assert figures["vce_min_v"] == pytest.approx(0.70, abs=1e-9)
    assert figures["vce_max_v"] == pytest.approx(1.10, abs=1e-9)


def test_wake_vce_min_reads_the_settled_part_only(tmp_path):
    copy_case("wake_exponential", tmp_path)
    # collapsed in power-down, before PD falls at 1 us: not a saturated device
    edit_column(tmp_path / "wake_cold.dat", "vce_b_tap", 0.0, lambda time: time < 1e-6)
    assert measure("wake", tmp_path)["vce_min_v"] == pytest.approx(0.70, abs=1e-9)
    # saturated once settled
    edit_column(tmp_path / "wake_cold.dat", "vce_b_tap", 0.2, lambda time: time > 15e-6)
    assert measure("wake", tmp_path)["vce_min_v"] == pytest.approx(0.2, abs=1e-9)


def test_wake_vce_above_limit_fails_its_row(tmp_path):
    copy_case("wake_exponential", tmp_path)
    edit_column(tmp_path / "wake_warm.dat", "vce_q2", 1.6, lambda time: 3e-6 < time < 3.2e-6)
    figure = measure("wake", tmp_path)["vce_max_v"]
    assert figure == pytest.approx(1.6, abs=1e-9)
    assert figure > row_limit("npn_vce_wake")


def test_wake_without_vce_column_fails(tmp_path):
    copy_case("wake_exponential", tmp_path)
    for run in ("warm", "cold"):
        path = tmp_path / f"wake_{run}.dat"
        lines = path.read_text().splitlines()
        lines = [line if line.startswith("#") else " ".join(line.split()[:-1]) for line in lines]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="columns missing: vce_ref_lower"):
        measure("wake", tmp_path)


def compliance_in_order(folder, order):
    for index, source in enumerate(order):
        shutil.copy(CASES / "compliance_sloped" / f"compliance{source}.dat", folder / f"compliance{index}.dat")


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_compliance_vce_in_both_orders(tmp_path, order):
    compliance_in_order(tmp_path, order)
    figures = measure("compliance", tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.3, abs=1e-9)
    assert figures["vce_min_v"] == pytest.approx(0.65, abs=1e-9)
    assert figures["shift_pct"] == pytest.approx(100 * 0.01 / 1.005, rel=1e-6)


def test_compliance_with_a_missing_sweep_fails(tmp_path):
    compliance_in_order(tmp_path, [0, 1, 2])
    with pytest.raises(RecordError, match="compliance3.dat: record not found"):
        measure("compliance", tmp_path)


def test_compliance_with_a_garbled_value_fails(tmp_path):
    compliance_in_order(tmp_path, [0, 1, 2, 3])
    path = tmp_path / "compliance3.dat"
    path.write_text(path.read_text().replace("1.300000000e+00", "nan", 1))
    with pytest.raises(RecordError, match="non-finite"):
        measure("compliance", tmp_path)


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

# start-up on three supply ramps (review of the first cut, FC6, FC7 and FC13)

def settled(tau):
    return tau * math.log(100)


@pytest.mark.parametrize("case", ["startup_ramps", "startup_reversed"])
def test_startup_takes_the_worst_ramp_in_both_orders(case):
    figures = measure("startup", CASES / case)
    assert figures["time_us"] == pytest.approx(settled(0.7), abs=0.01)
    assert figures["ready_ramp_v"] == pytest.approx(0.12, abs=1e-9)
    assert figures["vce_max_v"] == pytest.approx(1.14, abs=1e-9)
    assert figures["vce_min_v"] == pytest.approx(0.62, abs=1e-9)


def test_startup_figures_of_each_ramp():
    figures = measure("startup", CASES / "startup_ramps")
    assert figures["ramp_1us_time_us"] == pytest.approx(settled(0.3), abs=0.01)
    assert figures["ramp_10us_time_us"] == pytest.approx(settled(0.5), abs=0.01)
    assert figures["ramp_1ms_time_us"] == pytest.approx(settled(0.7), abs=0.01)
    # the bumps sit above 80% of VDD, and READY rising after the PTAT has settled is not counted
    assert figures["ramp_1us_ready_ramp_v"] == pytest.approx(0.04, abs=1e-9)
    assert figures["ramp_1ms_ready_ramp_v"] == pytest.approx(0.12, abs=1e-9)
    # VCE is near zero early in every ramp, which the smallest VCE must not read
    assert figures["ramp_1us_vce_min_v"] == pytest.approx(0.70, abs=1e-9)
    assert figures["ramp_10us_vce_max_v"] == pytest.approx(1.12, abs=1e-9)


def test_ready_late_in_the_slow_ramp_fails_its_row():
    figure = measure("startup", CASES / "startup_ready_high")["ready_ramp_v"]
    assert figure == pytest.approx(0.5, abs=1e-9)
    assert figure > row_limit("ready_at_startup")


def test_ready_until_the_ptat_settles_is_counted(tmp_path):
    copy_case("startup_ramps", tmp_path)
    end = 10e-6
    edit_column(tmp_path / "startup_10u.dat", "ready", 0.4, lambda time: end < time < end + 0.9 * settled(0.5e-6))
    assert measure("startup", tmp_path)["ready_ramp_v"] == pytest.approx(0.4, abs=1e-9)


def ladder_up_mid_ramp(folder):
    """The 1 ms ramp's ladder at its final value from halfway up the ramp on."""
    copy_case("startup_ramps", folder)
    path = folder / "startup_1m.dat"
    edit_column(path, "ladder", 0.142, lambda time: time >= 0.5e-3)
    return path


def test_ready_after_the_ptat_settles_mid_ramp_is_not_counted(tmp_path):
    path = ladder_up_mid_ramp(tmp_path)
    edit_column(path, "ready", 3.3, lambda time: time >= 0.8e-3)
    assert measure("startup", tmp_path)["ramp_1ms_ready_ramp_v"] == 0.0


def test_ready_before_the_ptat_settles_mid_ramp_is_counted(tmp_path):
    path = ladder_up_mid_ramp(tmp_path)
    edit_column(path, "ready", 0.4, lambda time: 0.2e-3 <= time <= 0.45e-3)
    assert measure("startup", tmp_path)["ramp_1ms_ready_ramp_v"] == pytest.approx(0.4, abs=1e-9)


def test_startup_vce_above_limit_fails_its_row():
    figure = measure("startup", CASES / "startup_vce_high")["vce_max_v"]
    assert figure == pytest.approx(1.6, abs=1e-9)
    assert figure > row_limit("npn_vce_startup")


def test_startup_with_a_ramp_missing_fails(tmp_path):
    copy_case("startup_ramps", tmp_path)
    (tmp_path / "startup_1m.dat").unlink()
    with pytest.raises(RecordError, match="startup_1m.dat: record not found"):
        measure("startup", tmp_path)


def test_startup_truncated_fails():
    with pytest.raises(RecordError, match="truncated"):
        measure("startup", CASES / "startup_truncated")


def test_startup_garbled_fails():
    with pytest.raises(RecordError, match="not a number"):
        measure("startup", CASES / "startup_garbled")


def test_startup_events_that_disagree_with_the_record_fail(tmp_path):
    copy_case("startup_ramps", tmp_path)
    events = tmp_path / "startup_10u.events"
    events.write_text(events.read_text().replace("ramp_end = 1.000000000e-05", "ramp_end = 1.000000000e-06"))
    with pytest.raises(RecordError, match="halfway"):
        measure("startup", tmp_path)


def test_startup_that_never_settles_fails(tmp_path):
    copy_case("startup_ramps", tmp_path)
    edit_column(tmp_path / "startup_1u.dat", "ladder", 0.10, lambda time: time > 30.9e-6)
    with pytest.raises(RecordError, match="never settles|settled only"):
        measure("startup", tmp_path)

# datasheet benches: output noise and supply sensitivity

def test_noise_of_a_flat_density():
    figures = measure("noise", CASES / "noise_flat")
    assert figures["code16_density_1k_pa"] == pytest.approx(4.0, rel=1e-9)
    assert figures["code31_density_100k_pa"] == pytest.approx(80.0, rel=1e-9)
    assert figures["code0_rms_na"] == pytest.approx(1e-3 * math.sqrt(999e3), rel=1e-3)


def test_noise_density_twice_as_high_is_seen(tmp_path):
    copy_case("noise_flat", tmp_path)
    edit_column(tmp_path / "noise_16.dat", "density", 8e-12, lambda frequency: True)
    figures = measure("noise", tmp_path)
    assert figures["code16_density_1k_pa"] == pytest.approx(8.0, rel=1e-9)
    assert figures["code16_rms_na"] == pytest.approx(2 * 4e-3 * math.sqrt(999e3), rel=1e-3)


def test_noise_spectrum_short_of_1_mhz_fails(tmp_path):
    copy_case("noise_flat", tmp_path)
    path = tmp_path / "noise_31.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:60]) + "\n")
    with pytest.raises(RecordError, match="noise_31.dat: truncated"):
        measure("noise", tmp_path)


def test_noise_missing_code_fails(tmp_path):
    copy_case("noise_flat", tmp_path)
    (tmp_path / "noise_0.dat").unlink()
    with pytest.raises(RecordError, match="noise_0.dat: record not found"):
        measure("noise", tmp_path)


@pytest.mark.parametrize("case", ["supply_linear", "supply_reversed"])
def test_supply_change_in_both_orders(case):
    figures = measure("supply", CASES / case)
    assert figures["code0_change_pct"] == pytest.approx(0.004 / 0.312 * 100, rel=1e-6)
    assert figures["code31_change_pct"] == pytest.approx(1.0 / 66.5 * 100, rel=1e-6)
    assert figures["code16_iout_ua"] == pytest.approx(4.96, rel=1e-9)


def test_supply_missing_level_fails(tmp_path):
    copy_case("supply_linear", tmp_path)
    path = tmp_path / "supply.dat"
    kept = [line for line in path.read_text().splitlines() if not line.startswith("1.600000000e+01 3.600000000e+00")]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(RecordError, match="code 16: expected 3.0, 3.3 and 3.6 V"):
        measure("supply", tmp_path)


def test_supply_garbled_record_fails(tmp_path):
    copy_case("supply_linear", tmp_path)
    path = tmp_path / "supply.dat"
    path.write_text(path.read_text().replace("e-06", "e-O6", 1))
    with pytest.raises(RecordError, match="not a number"):
        measure("supply", tmp_path)


# code step while awake

STEP_DOWN = (5e-6 * 2 ** (15 / 4), 5e-6 * 2 ** -4)


def step_settle_us(tau_us, before, after):
    return tau_us * math.log(abs(before - after) / (0.01 * after))


@pytest.mark.parametrize("case", ["code_step_exponential", "code_step_reversed"])
def test_code_step_known_answer_with_the_slowest_output_first_and_last(case):
    # slowest output: 0.40 us going down and 0.80 us going up, first in one case and last in the other
    figures = measure("code_step", CASES / case)
    high, low = STEP_DOWN
    assert figures["step_down_us"] == pytest.approx(step_settle_us(0.40, high, low), abs=0.01)
    assert figures["step_up_us"] == pytest.approx(step_settle_us(0.80, low, high), abs=0.01)
    assert figures["ready_min_v"] == pytest.approx(3.3, abs=1e-9)


def test_code_step_truncated_record_fails():
    with pytest.raises(RecordError, match="truncated"):
        measure("code_step", CASES / "code_step_truncated")


def test_code_step_missing_record_fails(tmp_path):
    copy_case("code_step_exponential", tmp_path)
    (tmp_path / "code_step_up.dat").unlink()
    with pytest.raises(RecordError, match="code_step_up.dat: record not found"):
        measure("code_step", tmp_path)


def test_code_step_garbled_record_fails(tmp_path):
    copy_case("code_step_exponential", tmp_path)
    path = tmp_path / "code_step_down.dat"
    path.write_text(path.read_text().replace("e-05", "e-O5", 1))
    with pytest.raises(RecordError, match="not a number"):
        measure("code_step", tmp_path)


def test_code_step_swapped_runs_fail(tmp_path):
    copy_case("code_step_exponential", tmp_path)
    for kind in ("dat", "events"):
        shutil.copy(CASES / "code_step_exponential" / f"code_step_up.{kind}", tmp_path / f"code_step_down.{kind}")
    with pytest.raises(RecordError, match="code 0 to 31 is not a step down"):
        measure("code_step", tmp_path)
    # the other run's record under this run's codes
    shutil.copy(CASES / "code_step_exponential" / "code_step_down.events", tmp_path)
    with pytest.raises(RecordError, match="no falling crossing"):
        measure("code_step", tmp_path)


def test_code_step_output_moving_the_wrong_way_fails(tmp_path):
    copy_case("code_step_exponential", tmp_path)
    edit_column(tmp_path / "code_step_down.dat", "iout2", 100e-6, lambda time: time > 20.001e-6)
    with pytest.raises(RecordError, match="iout2 does not move down"):
        measure("code_step", tmp_path)


def test_code_step_without_ready_before_the_step_fails(tmp_path):
    copy_case("code_step_exponential", tmp_path)
    edit_column(tmp_path / "code_step_up.dat", "ready", 0.0, lambda time: time <= 20e-6)
    with pytest.raises(RecordError, match="READY is low before the step"):
        measure("code_step", tmp_path)


def test_code_step_ready_dip_after_the_step(tmp_path):
    copy_case("code_step_exponential", tmp_path)
    edit_column(tmp_path / "code_step_down.dat", "ready", 0.4, lambda time: 21e-6 < time < 21.3e-6)
    assert measure("code_step", tmp_path)["ready_min_v"] == pytest.approx(0.4, abs=1e-9)

# supply dips

DIP_WORST = {"dip_recovers": "dip1v5", "dip_swapped": "dip1v0"}


@pytest.mark.parametrize("case", sorted(DIP_WORST))
def test_dip_worst_in_both_orders(case):
    figures = measure("dip", CASES / case)
    worst = DIP_WORST[case]
    assert figures["ready_high_us"] == pytest.approx(0.5 - 0.3 + 0.04375, abs=0.015)
    assert figures["ready_high_us"] == figures[f"{worst}_ready_high_us"]
    assert figures["settle_us"] == pytest.approx(0.7 * math.log(80), abs=0.02)
    assert figures["settle_us"] == figures[f"{worst}_settle_us"]
    assert figures["ready_margin_us"] == pytest.approx(2.2 - 0.7 * math.log(16), abs=0.02)
    assert figures["ready_margin_us"] == figures[f"{worst}_ready_margin_us"]


def test_dip_figures_of_each_dip():
    figures = measure("dip", CASES / "dip_recovers")
    assert figures["dip1v0_ready_high_us"] == pytest.approx(0.4 - 0.3 + 0.04375, abs=0.015)
    assert figures["dip1v0_ready_us"] == pytest.approx(3.0, abs=0.02)
    assert figures["dip1v0_settle_us"] == pytest.approx(0.6 * math.log(80), abs=0.02)
    assert figures["dip1v0_ready_margin_us"] == pytest.approx(3.0 - 0.6 * math.log(16), abs=0.02)


def test_dip_ready_at_the_low_supply_counts_as_high(tmp_path):
    # READY kept at the instantaneous supply throughout: at 1.0 V it sits
    # below half the nominal supply and must still count as high
    copy_case("dip_recovers", tmp_path)
    record = tmp_path / "dip.dat"
    lines = record.read_text().splitlines()
    header = lines[1].split()
    for index in range(2, len(lines)):
        fields = lines[index].split()
        fields[header.index("ready")] = fields[header.index("vdd")]
        lines[index] = " ".join(fields)
    record.write_text("\n".join(lines) + "\n")
    figures = measure("dip", tmp_path)
    # the 1.0 V dip: out of band from 0.3 us into the dip until 0.6 ln 16 us after the return
    out_of_band = 0.1 + 2.0 + 0.5 - 0.3 + 0.04375 + 0.6 * math.log(16)
    assert figures["dip1v0_ready_high_us"] == pytest.approx(out_of_band, abs=0.03)
    assert figures["dip1v0_ready_us"] == pytest.approx(-2.6, abs=1e-6)
    assert figures["ready_margin_us"] < -3


def test_dip_sag_and_creep_settles_late():
    # the 1.0 V dip's outputs are back 3 us after the return, sag 1.2% at 6 us
    # and creep back with 12 us; the window ends 60 us after the return
    figures = measure("dip", CASES / "dip_creeps")
    remaining = 1.2 * math.exp(-(60 - 6) / 12)
    assert figures["dip1v0_settle_us"] == pytest.approx(6 + 12 * math.log(1.2 / (1 + remaining)), abs=0.02)
    assert figures["settle_us"] == figures["dip1v0_settle_us"]
    assert figures["dip1v0_ready_margin_us"] == pytest.approx(3.0 - 0.6 * math.log(16), abs=0.02)


def test_dip_still_creeping_when_its_window_ends_fails():
    # the same sag with a window that ends 25 us after the return, where the
    # outputs are still 0.25% low and climbing
    with pytest.raises(RecordError, match="still moving"):
        measure("dip", CASES / "dip_creeps_past_window")


def test_dip_ready_low_at_the_end_fails(tmp_path):
    copy_case("dip_recovers", tmp_path)
    edit_column(tmp_path / "dip.dat", "ready", 0.0, lambda time: time > 65e-6)
    with pytest.raises(RecordError, match="READY is low"):
        measure("dip", tmp_path)


def test_dip_schedule_that_disagrees_with_the_record_fails(tmp_path):
    copy_case("dip_recovers", tmp_path)
    events = tmp_path / "dip.events"
    events.write_text(events.read_text().replace("level_2 = 1.5", "level_2 = 1.0"))
    with pytest.raises(RecordError, match="supply 1.5 V"):
        measure("dip", tmp_path)


def test_dip_truncated_or_garbled_record_fails(tmp_path):
    copy_case("dip_recovers", tmp_path)
    record = tmp_path / "dip.dat"
    lines = record.read_text().splitlines()
    record.write_text("\n".join(lines[:-100]) + "\n")
    with pytest.raises(RecordError, match="truncated"):
        measure("dip", tmp_path)
    lines[500] = lines[500].replace("e-0", "e-O", 1)
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="not a number"):
        measure("dip", tmp_path)


def test_dip_without_events_fails(tmp_path):
    shutil.copy(CASES / "dip_recovers" / "dip.dat", tmp_path)
    with pytest.raises(RecordError, match="not found"):
        measure("dip", tmp_path)


def test_drift_of_a_ramp_and_of_a_flat_end():
    time = np.linspace(0, 20e-6, 2001)
    ramp = 1.0 + 1e3 * time
    assert drift(time, ramp, 20e-6, 10e-6) == pytest.approx(1e3 * (10e-6 - 100e-9) / 1.02, rel=1e-6)
    settled = np.minimum(ramp, 1.005)
    assert drift(time, settled, 20e-6, 10e-6) == pytest.approx(0, abs=1e-9)
    assert drift(time, settled, 20e-6, 16e-6) == pytest.approx(0.001 / 1.005, rel=0.05)


def test_drift_before_the_record_fails():
    time = np.linspace(0, 5e-6, 501)
    with pytest.raises(RecordError, match="reaches past the record"):
        drift(time, np.ones(time.size), 5e-6, 10e-6)


def test_ready_while_unsettled_reads_both_conditions():
    time = np.linspace(0, 10e-6, 10001)
    vdd = np.full(time.size, 3.3)
    output = np.where((time > 2e-6) & (time < 6e-6), 0.5, 1.0)
    ready = np.where(time < 3e-6, 3.3, 0.0)
    assert ready_while_unsettled(time, vdd, ready, [output], [1.0], 0.0, 10e-6) == pytest.approx(
        1e-6 + 43.75e-9, abs=10e-9
    )
    # the same READY a microsecond later overlaps twice as long
    later = np.where(time < 4e-6, 3.3, 0.0)
    assert ready_while_unsettled(time, vdd, later, [output], [1.0], 0.0, 10e-6) == pytest.approx(
        2e-6 + 43.75e-9, abs=10e-9
    )
    with pytest.raises(RecordError, match="not positive"):
        ready_while_unsettled(time, vdd, ready, [output], [0.0], 0.0, 10e-6)


def test_last_rise_of_ready():
    time = np.linspace(0, 10e-6, 1001)
    vdd = np.full(time.size, 3.0)
    ready = np.where((time < 2e-6) | (time > 7e-6), 3.0, 0.0)
    assert last_rise(time, vdd, ready, 1e-6, 10e-6) == pytest.approx(7.005e-6, abs=10e-9)
    assert last_rise(time, vdd, np.full(time.size, 3.0), 1e-6, 10e-6) == pytest.approx(1e-6)
    with pytest.raises(RecordError, match="READY is low"):
        last_rise(time, vdd, ready, 1e-6, 5e-6)


# worst picks with unequal values in both orders (design review RV6)

def unequal_outputs(codes, worst, second):
    """Outputs exactly at G x IREF but for a 2x error at position worst and
    a 1.5x error at position second, each (code index, output)."""
    gain = 2.0 ** ((np.asarray(codes, dtype=float) - 16) / 4)
    outputs = [5e-6 * gain.copy() for _ in range(4)]
    outputs[worst[1]][worst[0]] *= 2
    outputs[second[1]][second[0]] *= 1.5
    return outputs


@pytest.mark.parametrize("worst, second", [((0, 0), (-1, 3)), ((-1, 3), (0, 0)), ((0, 3), (-1, 0)), ((-1, 0), (0, 3))])
def test_gain_error_worst_first_or_last(worst, second):
    codes = list(range(4, 29))
    error, code, output = gain_error_db(codes, [5e-6] * len(codes), unequal_outputs(codes, worst, second))
    assert error == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert (code, output) == (codes[worst[0]], worst[1])


@pytest.mark.parametrize("first, second", [(1.3, 1.1), (1.1, 1.3)])
def test_overshoot_takes_the_larger_bump_in_either_order(first, second):
    time = np.linspace(0, 10e-6, 10001)
    value = np.ones_like(time)
    value[(time > 2e-6) & (time < 2.5e-6)] = first
    value[(time > 6e-6) & (time < 6.5e-6)] = second
    assert overshoot_pct(time, value, 0.0) == pytest.approx(30.0, abs=0.1)


@pytest.mark.parametrize("row", [0, -1])
@pytest.mark.parametrize("device", [0, 5])
def test_vce_extremes_at_either_end(row, device):
    from steer.benches import ACTIVE_NPN, NPN, vce_max, vce_min

    table = {name: np.full(6, 0.9) for name in NPN}
    table[ACTIVE_NPN[device]][row] = 1.4
    table[ACTIVE_NPN[5 - device]][-1 - row] = 0.3
    table[ACTIVE_NPN[3]][2] = 1.2
    table[ACTIVE_NPN[2]][3] = 0.5
    assert vce_max(table) == pytest.approx(1.4)
    assert vce_min(table) == pytest.approx(0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_runs_in_both_orders(order):
    from steer.benches import worst_of

    runs = dict(list({"warm": {"late": 2.0, "margin": 0.5}, "cold": {"late": 3.0, "margin": 1.5}}.items())[::order])
    figures = worst_of(runs, lambda run: run, ["late"], ["margin"])
    assert (figures["late"], figures["margin"]) == (3.0, 0.5)
    assert (figures["warm_late"], figures["cold_margin"]) == (2.0, 1.5)


def test_wake_worst_from_the_warm_run():
    # wake_swapped: the warm run is the slow one and ends 2% high on its last output
    figures = measure("wake", CASES / "wake_swapped")
    assert figures["settle_us"] == pytest.approx(1.5 * math.log(100), abs=0.01)
    assert figures["ready_us"] == pytest.approx(8.0, abs=0.01)
    assert figures["ready_margin_us"] == pytest.approx(6.0 - 1.2 * math.log(20), abs=0.01)
    assert figures["error_db"] == pytest.approx(20 * math.log10(1.02), abs=1e-3)
    assert figures["warm_settle_us"] > figures["cold_settle_us"]


def test_wake_worst_from_the_cold_run():
    figures = measure("wake", CASES / "wake_exponential")
    assert figures["cold_settle_us"] > figures["warm_settle_us"]
    assert figures["cold_ready_margin_us"] > figures["warm_ready_margin_us"]
    assert figures["settle_us"] == figures["cold_settle_us"]
    assert figures["ready_margin_us"] == figures["warm_ready_margin_us"]


@pytest.mark.parametrize("run", ["warm", "cold"])
@pytest.mark.parametrize("output", ["iout0", "iout3"])
def test_wake_overshoot_of_any_output_in_either_run(tmp_path, run, output):
    copy_case("wake_exponential", tmp_path)
    path = tmp_path / f"wake_{run}.dat"
    final = read_table(path, [output])[output][-1]
    start = 15e-6 if run == "cold" else 26e-6
    edit_column(path, output, 1.2 * final, lambda time: start < time < start + 0.5e-6)
    assert measure("wake", tmp_path)["overshoot_pct"] == pytest.approx(20.0, abs=0.1)
