import math
from pathlib import Path

import numpy as np
import pytest

from steer import RecordError, read_table
from steer.model import (
    balance_point,
    fit_core,
    fit_ladder,
    fit_mirror,
    gain_difference_db,
    thermal_voltage,
)
from steer.model_bench import gain_record

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LADDER = ["code", "iload", "vc"]


def ladder_fit(case):
    table = read_table(CASES / case / "ladder.dat", LADDER)
    return fit_ladder(table["code"], table["iload"], table["vc"])


# ladder

@pytest.mark.parametrize("case", ["model_ladder", "model_ladder_reversed"])
def test_ladder_known_answer_in_both_orders(case):
    fit = ladder_fit(case)
    assert fit["step"] == pytest.approx(4.56e-3, rel=1e-6)
    assert fit["ladder_offset"] == pytest.approx(10e-6, abs=1e-9)
    assert fit["r_tree"] == pytest.approx(1500.0, rel=1e-4)
    assert fit["r_segment"] == pytest.approx(450.0, rel=1e-4)


def test_ladder_garbled_record_fails():
    with pytest.raises(RecordError, match="not a number"):
        ladder_fit("model_ladder_garbled")


def test_ladder_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="not found"):
        read_table(tmp_path / "ladder.dat", LADDER)


def test_ladder_without_loaded_runs_fails():
    codes = np.arange(32)
    with pytest.raises(RecordError, match="three codes"):
        fit_ladder(codes, np.zeros(32), (codes - 16) * 4.56e-3)


def test_ladder_reversed_sign_fails():
    codes = np.tile(np.arange(32), 2)
    loads = np.repeat([0.0, 50e-9], 32)
    with pytest.raises(RecordError, match="not positive"):
        fit_ladder(codes, loads, -(codes - 16) * 4.56e-3)


# divider core

def core_points(n_pair, v_offset, r_emitter, iref=5e-6, temperature=27.0):
    gain = 2.0 ** ((np.arange(0, 32, 2) - 16) / 4)
    log_gain = np.log(gain)
    emitter = iref * np.tanh(log_gain / 2) * (gain * gain + 1) / (1 + gain)
    control = n_pair * thermal_voltage(temperature) * log_gain + v_offset + r_emitter * emitter
    return control, gain


@pytest.mark.parametrize("order", [1, -1])
def test_core_known_answer_in_both_orders(order):
    control, gain = core_points(1.02, -0.2e-3, 1.5)
    fit = fit_core(control[::order], gain[::order], 5e-6, 27.0)
    assert fit["n_pair"] == pytest.approx(1.02, rel=1e-9)
    assert fit["v_offset"] == pytest.approx(-0.2e-3, abs=1e-12)
    assert fit["r_emitter"] == pytest.approx(1.5, rel=1e-6)


def test_core_slope_twice_a_junction_fails():
    control, gain = core_points(2.04, 0.0, 0.0)
    with pytest.raises(RecordError, match="slope factor"):
        fit_core(control, gain, 5e-6, 27.0)


def test_core_too_few_points_fails():
    control, gain = core_points(1.02, 0.0, 0.0)
    with pytest.raises(RecordError, match="at least 4"):
        fit_core(control[:3], gain[:3], 5e-6, 27.0)


@pytest.mark.parametrize("order", [1, -1])
def test_balance_point_in_both_orders(order):
    current = np.linspace(4e-6, 6e-6, 21)
    difference = (current - 5.3e-6) * 1e4
    base = current * 1e-3
    point, base_at = balance_point(current[::order], difference[::order], base[::order])
    assert point == pytest.approx(5.3e-6, rel=1e-9)
    assert base_at == pytest.approx(5.3e-9, rel=1e-9)


def test_balance_point_without_crossing_fails():
    current = np.linspace(4e-6, 6e-6, 21)
    with pytest.raises(RecordError, match="0 times"):
        balance_point(current, current * 1e4)


# mirrors

def test_mirror_known_answer():
    tailb = np.geomspace(0.2e-6, 80e-6, 200)
    log_gain = np.log(tailb / 5.01e-6)
    ratio = 1.001 + 2e-4 * log_gain - 1e-5 * log_gain**2
    outputs = [tailb * ratio] * 4
    fit = fit_mirror(np.full(200, 5e-6), np.full(200, 5.01e-6), tailb, outputs, 0.28e-6, 74e-6)
    assert fit["gain_in"] == pytest.approx(1.002, rel=1e-9)
    assert fit["out_a0"] == pytest.approx(1.001, rel=1e-9)
    assert fit["out_a1"] == pytest.approx(2e-4, rel=1e-6)
    assert fit["out_a2"] == pytest.approx(-1e-5, rel=1e-6)


def test_mirror_sweep_short_of_the_range_fails():
    tailb = np.geomspace(1e-6, 20e-6, 50)
    with pytest.raises(RecordError, match="does not cover"):
        fit_mirror(np.full(50, 5e-6), np.full(50, 5e-6), tailb, [tailb] * 4, 0.28e-6, 74e-6)


# model against transistors

@pytest.mark.parametrize("case", ["model_gain", "model_gain_reversed"])
def test_gain_difference_known_answer_in_both_orders(case):
    model = gain_record(CASES / case / "model.dat")
    transistor = gain_record(CASES / case / "gain.dat")
    difference, code, output = gain_difference_db(model, transistor)
    assert difference == pytest.approx(0.05, abs=1e-6)
    assert (code, output) == (20, 2)


def test_gain_difference_catches_factor_of_two():
    codes = [4, 16]
    model = (codes, [5e-6, 5e-6], [[0.5e-6, 5e-6]] * 4)
    transistor = (codes, [5e-6, 5e-6], [[0.5e-6, 10e-6]] + [[0.5e-6, 5e-6]] * 3)
    difference, code, output = gain_difference_db(model, transistor)
    assert difference == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert (code, output) == (16, 0)


def test_gain_difference_with_a_code_missing_fails():
    model = ([4, 16], [5e-6] * 2, [[0.5e-6, 5e-6]] * 4)
    transistor = ([4], [5e-6], [[0.5e-6]] * 4)
    with pytest.raises(RecordError, match="codes differ"):
        gain_difference_db(model, transistor)


def test_gain_difference_truncated_record_fails(tmp_path):
    text = (CASES / "model_gain" / "gain.dat").read_text().splitlines()
    (tmp_path / "gain.dat").write_text("\n".join(text[:10] + [text[10][:30]]) + "\n")
    with pytest.raises(RecordError, match="fields"):
        gain_record(tmp_path / "gain.dat")


@pytest.mark.parametrize("worst, second", [((0, 0), (-1, 3)), ((-1, 3), (0, 0))])
def test_gain_difference_worst_first_or_last(worst, second):
    codes = list(range(4, 29))
    gain = [5e-6 * 2.0 ** ((code - 16) / 4) for code in codes]
    model = (codes, [5e-6] * len(codes), [list(gain) for _ in range(4)])
    outputs = [list(gain) for _ in range(4)]
    outputs[worst[1]][worst[0]] *= 1.2
    outputs[second[1]][second[0]] *= 1.1
    difference, code, output = gain_difference_db(model, (codes, [5e-6] * len(codes), outputs))
    assert difference == pytest.approx(20 * math.log10(1.2), abs=1e-9)
    assert (code, output) == (codes[worst[0]], worst[1])
