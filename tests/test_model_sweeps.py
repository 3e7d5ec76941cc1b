import math
from pathlib import Path

import numpy as np
import pytest

from steer import RecordError
from steer.model_sweeps import (
    branch_sigma,
    detector_statistics,
    draw_detector,
    draw_samples,
    fit_wake,
    lag_time,
    mismatch_sigmas,
    read_wake_figures,
    spread,
    temperature_errors,
    wake_samples,
    wake_times,
    worst_per_sample,
    worst_point,
    yield_fraction,
)

CASES = Path(__file__).resolve().parent / "cases"
TEMPERATURES = range(0, 101, 10)


# temperature sweep

@pytest.mark.parametrize("case", ["model_temperature", "model_temperature_reversed"])
def test_temperature_known_answer_in_both_orders(case):
    errors = temperature_errors(CASES / case / "temperature.dat", TEMPERATURES)
    assert len(errors) == 11 * 32
    assert errors[(50.0, 10)] == pytest.approx(0.001 * 10 + 0.0002 * 50, abs=1e-6)
    assert worst_point(errors) == pytest.approx((0.051, 100.0, 31), abs=1e-6)
    assert worst_point(errors, range(4, 29)) == pytest.approx((0.048, 100.0, 28), abs=1e-6)


def test_temperature_missing_point_fails():
    with pytest.raises(RecordError, match="1 points missing, first code 31 at 100 C"):
        temperature_errors(CASES / "model_temperature_short" / "temperature.dat", TEMPERATURES)


def test_temperature_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="not found"):
        temperature_errors(tmp_path / "temperature.dat", TEMPERATURES)


# mismatch

@pytest.mark.parametrize("order", [1, -1])
def test_branch_sigma_known_answer_in_both_orders(order):
    # two dies, each output 1% above or below its die mean: square sum 8e-4 over 3 x 2
    samples = np.array([[1.01, 0.99, 1.01, 0.99], [0.99, 1.01, 0.99, 1.01]]) * 5e-6
    assert branch_sigma(samples[::order, ::order]) == pytest.approx(math.sqrt(8e-4 / 6), rel=1e-9)


def test_branch_sigma_needs_four_outputs():
    with pytest.raises(RecordError, match="four output"):
        branch_sigma(np.ones((10, 3)))


def test_spread_rejects_a_dead_output():
    assert spread([0.9, 1.1]) == pytest.approx(math.sqrt(0.02) / 1.0, rel=1e-9)
    with pytest.raises(RecordError, match="not positive"):
        spread([1.0, -1.0, 1.0])


def test_mismatch_sigmas_known_answer():
    common, branch, vos = 0.027, 0.0075, 3.5e-3
    sensitivity_low, sensitivity_centre = 12.0, 2.7
    low = math.sqrt(common**2 + branch**2 + (sensitivity_low * vos) ** 2)
    centre = math.sqrt(common**2 + branch**2 + (sensitivity_centre * vos) ** 2)
    assert mismatch_sigmas(low, centre, branch, sensitivity_low, sensitivity_centre) == pytest.approx((common, vos), rel=1e-9)


def test_mismatch_sigmas_with_codes_swapped_fail():
    with pytest.raises(RecordError, match="weigh more"):
        mismatch_sigmas(0.05, 0.03, 0.0075, 2.7, 12.0)
    with pytest.raises(RecordError, match="no offset fits"):
        mismatch_sigmas(0.03, 0.05, 0.0075, 12.0, 2.7)


def test_draws_are_fixed_and_scaled():
    first = draw_samples(2000, 1, 0.02, 0.01, 3e-3)
    assert first == draw_samples(2000, 1, 0.02, 0.01, 3e-3)
    vos = np.array([draw["vos"] for draw in first])
    mismatch = np.array([[draw[f"mismatch{k}"] for k in range(4)] for draw in first])
    assert vos.std() == pytest.approx(3e-3, rel=0.05)
    assert mismatch.std(axis=0) == pytest.approx([math.sqrt(0.02**2 + 0.01**2)] * 4, rel=0.05)
    assert branch_sigma(1 + mismatch) == pytest.approx(0.01, rel=0.05)


def test_yield_of_nothing_fails():
    assert yield_fraction([True, False, True, True]) == 0.75
    with pytest.raises(RecordError, match="no samples"):
        yield_fraction([])


# wake-up

def test_lag_time_single_lag_limit():
    # with a very short first lag the second alone sets the time: tau ln(100)
    assert lag_time(0.99, 1e-12, 1e-6) == pytest.approx(1e-6 * math.log(100), rel=1e-4)


def test_wake_fit_recovers_its_own_times():
    truth = {"tau_bias": 0.5e-6, "tau_loop": 0.6e-6, "tau_low": 0.4e-6, "ready_level": 0.997}
    codes = [0, 8, 16, 24, 31]
    times = [wake_times(truth, code) for code in codes]
    fit = fit_wake(codes, [time[0] for time in times], [time[1] for time in times])
    assert fit["rms_error"] < 5e-9
    for code, (settle, ready) in zip(codes, times):
        assert wake_times(fit, code) == pytest.approx((settle, ready), rel=1e-2)


def test_wake_fit_refuses_ready_before_settle():
    with pytest.raises(RecordError, match="before the outputs settle"):
        fit_wake([0, 16, 31], [5e-6, 4e-6, 4e-6], [6e-6, 3e-6, 5e-6])


def test_wake_figures_and_garbled_line():
    lines = [
        "# comment",
        "wake tt code=4.0: warm_settle_us=4.1, settle_us=4.2, ready_us=7.5",
        "wake slow code=4.0: settle_us=5.0, ready_us=9.0",
    ]
    assert read_wake_figures(lines, "tt") == {4: pytest.approx((4.2e-6, 7.5e-6))}
    with pytest.raises(RecordError, match="unparsed"):
        read_wake_figures(["wake tt code=4.0: settle_us=4.x, ready_us=7.5"], "tt")
    with pytest.raises(RecordError, match="no settle_us"):
        read_wake_figures(["wake tt code=4.0: ready_us=7.5"], "tt")


def test_temperature_worst_first():
    errors = temperature_errors(CASES / "model_temperature_falling" / "temperature.dat", TEMPERATURES)
    assert worst_point(errors) == pytest.approx((0.06, 0.0, 0), abs=1e-6)
    assert worst_point(errors, range(4, 29)) == pytest.approx((0.056, 0.0, 4), abs=1e-6)


@pytest.mark.parametrize("position", [0, 1, -1])
def test_own_gain_worst_at_either_temperature_and_code(position):
    # the model bench's own figure: two temperatures, codes 4 to 28
    keys = [(temperature, code) for temperature in (0.0, 100.0) for code in range(4, 29)]
    errors = dict.fromkeys(keys, 0.01)
    errors[keys[position]] = 0.3
    assert worst_point(errors, range(4, 29)) == pytest.approx((0.3, *keys[position]))


# worst over codes of each sample

@pytest.mark.parametrize("code", [0, 2, 4])
def test_worst_per_sample_in_every_position(code):
    errors = np.full((5, 3), 0.1)
    errors[code, 1] = 0.7
    errors[4 - code, 2] = 0.4
    assert worst_per_sample(errors) == pytest.approx([0.1, 0.7, 0.4])


def test_worst_per_sample_refuses_a_flat_list():
    with pytest.raises(RecordError, match="one row a code"):
        worst_per_sample([0.1, 0.2])
    with pytest.raises(RecordError, match="non-finite"):
        worst_per_sample([[0.1, float("nan")]])


# READY detector draws

def detector_samples():
    return [
        {"code16_ratio": ratio, "code16_window_low_mv": -23.0 - shift, "code16_window_high_mv": 23.0 + 2 * shift}
        for ratio, shift in ((0.94, -1.0), (0.95, 0.0), (0.96, 1.0))
    ]


def test_detector_statistics_known_answer():
    statistics = detector_statistics(detector_samples(), [16])
    assert statistics[16]["ratio"] == pytest.approx((0.95, 0.01))
    assert statistics[16]["window_low_mv"] == pytest.approx((-23.0, 1.0))
    assert statistics[16]["window_high_mv"] == pytest.approx((23.0, 2.0))


def test_detector_statistics_with_a_figure_missing_fails():
    samples = detector_samples()
    del samples[2]["code16_ratio"]
    with pytest.raises(RecordError, match="no code16_ratio"):
        detector_statistics(samples, [16])
    with pytest.raises(RecordError, match="no code0_ratio"):
        detector_statistics(detector_samples(), [0])


def test_detector_draws_keep_a_die_across_codes():
    statistics = {
        0: {"ratio": (0.95, 0.006), "window_low_mv": (-23.0, 1.0), "window_high_mv": (23.0, 2.0)},
        31: {"ratio": (0.50, 0.003), "window_low_mv": (-23.1, 0.5), "window_high_mv": (23.1, 1.0)},
    }
    draws = draw_detector(2000, 1, statistics)
    assert draws == draw_detector(2000, 1, statistics)
    model, low = draws[0]
    assert model == pytest.approx({"ratio_mean": 0.95, "window_low": -23.0e-3, "window_high": 23.0e-3})
    ratio = np.array([draw["ratio_offset"] for draw in low])
    high = np.array([draw["window_offset_high"] for draw in low])
    assert ratio.std() == pytest.approx(0.006, rel=0.05)
    assert high.std() == pytest.approx(2e-3, rel=0.05)
    assert [draw["ratio_offset"] for draw in draws[31][1]] == pytest.approx(list(ratio / 2))


# wake times of each sample

@pytest.mark.parametrize("order", [1, -1])
def test_wake_samples_take_the_latest_output_in_both_orders(order):
    settle = np.array([[3e-6, 2e-6], [1e-6, 2e-6], [1e-6, 2e-6], [1e-6, 5e-6]])[::order]
    band = settle / 2
    peak = np.ones((4, 2))
    peak[0 if order == 1 else 3, 1] = 1.02
    latest, latest_band, ready, overshoot = wake_samples(settle, band, [6e-6, 7e-6], peak, 0.01)
    assert latest == pytest.approx([3e-6, 5e-6])
    assert latest_band == pytest.approx([1.5e-6, 2.5e-6])
    assert ready == pytest.approx([6e-6, 7e-6])
    assert list(overshoot) == [False, True]


def test_wake_samples_refuse_unequal_columns():
    with pytest.raises(RecordError, match="unequal"):
        wake_samples(np.ones((4, 2)), np.ones((4, 2)), [1.0], np.ones((4, 2)), 0.01)
    with pytest.raises(RecordError, match="non-finite"):
        wake_samples(np.full((4, 1), np.nan), np.ones((4, 1)), [1.0], np.ones((4, 1)), 0.01)


@pytest.mark.parametrize("text", ["4.1..4.6", "4.6..4.1"])
def test_printed_range_gives_its_larger_end_in_either_order(text):
    lines = [f"wake tt code=0.0: settle_us={text}, ready_us=7.5"]
    assert read_wake_figures(lines, "tt") == {0: pytest.approx((4.6e-6, 7.5e-6))}
    with pytest.raises(RecordError, match="unparsed"):
        read_wake_figures(["wake tt code=0.0: settle_us=4.1..4.6..5, ready_us=7.5"], "tt")
