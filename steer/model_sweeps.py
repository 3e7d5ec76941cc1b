"""Figures of the model's own sweeps outside CI: gain error against
temperature, mismatch draws and wake-up times."""

import re

import numpy as np

from .measure import gain_error_db
from .records import RecordError, printed_figures, read_table

CODES = list(range(32))


def temperature_errors(path, temperatures, codes=CODES):
    """Worst gain error in dB over the outputs at every temperature and code
    of a temperature record. Every pair must be there exactly once."""
    table = read_table(path, ["temp", "code", "iref", "iout0", "iout1", "iout2", "iout3"])
    points = {}
    for index, (temperature, code) in enumerate(zip(table["temp"], table["code"])):
        key = (float(temperature), int(round(code)))
        if key in points:
            raise RecordError(f"{path}: {key[1]} at {key[0]:g} C appears twice")
        outputs = [table[f"iout{output}"][index : index + 1] for output in range(4)]
        points[key] = gain_error_db(table["code"][index : index + 1], table["iref"][index : index + 1], outputs)[0]
    expected = {(float(temperature), code) for temperature in temperatures for code in codes}
    missing = sorted(expected - set(points))
    if missing:
        temperature, code = missing[0]
        raise RecordError(f"{path}: {len(missing)} points missing, first code {code} at {temperature:g} C")
    return {key: points[key] for key in sorted(expected)}


def worst_point(errors, codes=None):
    chosen = {key: value for key, value in errors.items() if codes is None or key[1] in codes}
    if not chosen:
        raise RecordError("no points to judge")
    key = max(chosen, key=chosen.get)
    return chosen[key], key[0], key[1]


# mismatch

def branch_sigma(samples):
    """Per-output sigma/mean from the four output currents of each sample.

    A die's deviations from its own mean lose one output's worth of spread,
    so the pooled square sum is divided by three per sample, not four."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != 4 or samples.shape[0] < 2:
        raise RecordError("branch samples must be at least two rows of four output currents")
    means = samples.mean(axis=1, keepdims=True)
    if np.any(samples <= 0):
        raise RecordError("an output current is not positive")
    deviation = samples / means - 1
    return float(np.sqrt(np.sum(deviation**2) / (3 * samples.shape[0])))


def spread(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise RecordError("the spread needs at least two samples")
    if np.any(values <= 0):
        raise RecordError("an output current is not positive")
    return float(values.std(ddof=1) / values.mean())


def mismatch_sigmas(spread_low, spread_centre, branch, sensitivity_low, sensitivity_centre):
    """Sigmas of the common gain error and of the OTA offset from the spread
    of one output at a low code and at code 16, given the per-output sigma
    and the relative output change per volt of offset at both codes.

    spread^2 = common^2 + branch^2 + (sensitivity vos)^2 at each code."""
    if not sensitivity_low ** 2 > sensitivity_centre ** 2:
        raise RecordError("the offset must weigh more at the low code than at code 16")
    vos_squared = (spread_low**2 - spread_centre**2) / (sensitivity_low**2 - sensitivity_centre**2)
    if vos_squared < 0:
        raise RecordError("the spread at the low code is below that at code 16, so no offset fits")
    common_squared = spread_centre**2 - branch**2 - vos_squared * sensitivity_centre**2
    if common_squared < 0:
        raise RecordError("branch and offset alone exceed the spread at code 16")
    return float(np.sqrt(common_squared)), float(np.sqrt(vos_squared))


def draw_samples(count, seed, common, branch, vos):
    """Instance parameters of each sample: mismatch0 to 3 share a common draw."""
    generator = np.random.default_rng(seed)
    normal = generator.standard_normal((count, 6))
    mismatch = common * normal[:, :1] + branch * normal[:, 1:5]
    return [
        {"vos": vos * row[5], **{f"mismatch{output}": mismatch[index, output] for output in range(4)}}
        for index, row in enumerate(normal)
    ]


def worst_per_sample(errors):
    """Largest error of each sample over the codes; errors holds one row a
    code and one column a sample."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.size == 0:
        raise RecordError("errors must be one row a code and one column a sample")
    if not np.all(np.isfinite(errors)):
        raise RecordError("non-finite error")
    return errors.max(axis=0)


# READY detector

DETECTOR_FIGURES = ("ratio", "window_low_mv", "window_high_mv")


def detector_statistics(samples, codes):
    """Mean and sample sigma of the replica ratio and both window trips at
    each code, from the figures that the detector bench printed for each
    mismatch sample."""
    if len(samples) < 2:
        raise RecordError("the detector fit needs two samples or more")
    statistics = {}
    for code in codes:
        statistics[code] = {}
        for name in DETECTOR_FIGURES:
            key = f"code{code}_{name}"
            if any(key not in sample for sample in samples):
                raise RecordError(f"a detector sample printed no {key}")
            values = np.array([sample[key] for sample in samples], dtype=float)
            statistics[code][name] = (float(values.mean()), float(values.std(ddof=1)))
    return statistics


def draw_detector(count, seed, statistics):
    """Model and instance parameters of each sample's READY detector at each
    code. A die keeps its three normal draws at every code, scaled by that
    code's sigmas; the means go to the model parameters of the code's deck."""
    normal = np.random.default_rng((seed, 1)).standard_normal((count, 3))
    draws = {}
    for code, figures in statistics.items():
        (ratio, ratio_sigma), (low, low_sigma), (high, high_sigma) = (figures[name] for name in DETECTOR_FIGURES)
        model = {"ratio_mean": ratio, "window_low": low * 1e-3, "window_high": high * 1e-3}
        instances = [
            {
                "ratio_offset": ratio_sigma * row[0],
                "window_offset_low": low_sigma * 1e-3 * row[1],
                "window_offset_high": high_sigma * 1e-3 * row[2],
            }
            for row in normal
        ]
        draws[code] = (model, instances)
    return draws


def wake_samples(settle, settle_band, ready, peak, band):
    """Latest 1% and 5% settle times over the outputs of each sample, its
    READY time, and whether any output rose past its band. settle,
    settle_band and peak hold one row an output (peak over final value)."""
    settle, settle_band, peak = (np.atleast_2d(np.asarray(column, dtype=float)) for column in (settle, settle_band, peak))
    ready = np.asarray(ready, dtype=float)
    if not settle.shape == settle_band.shape == peak.shape or settle.shape[1] != ready.size:
        raise RecordError("wake columns of unequal length")
    if not np.all(np.isfinite([*settle.ravel(), *settle_band.ravel(), *peak.ravel(), *ready])):
        raise RecordError("non-finite wake time")
    return settle.max(axis=0), settle_band.max(axis=0), ready, peak.max(axis=0) > 1 + band


def yield_fraction(passed):
    passed = np.asarray(passed, dtype=bool)
    if passed.size == 0:
        raise RecordError("no samples to judge")
    return float(passed.mean())


# wake-up

def lag_time(level, first, second):
    """Time at which two first-order lags in series, with time constants
    first and second, reach level of their final value from zero."""
    if not 0 < level < 1 or first <= 0 or second <= 0:
        raise RecordError("lag times need a level between 0 and 1 and positive time constants")
    if abs(first - second) < 1e-6 * second:
        second *= 1 + 1e-6
    low, high = 0.0, 50 * (first + second)
    for _ in range(100):
        middle = 0.5 * (low + high)
        value = 1 - (first * np.exp(-middle / first) - second * np.exp(-middle / second)) / (first - second)
        low, high = (middle, high) if value < level else (low, middle)
    return 0.5 * (low + high)


def wake_times(parameters, code, settle_level=0.99):
    """Settle and READY times of the model's wake-up at a code."""
    loop = parameters["tau_loop"] + parameters["tau_low"] * (31 - code) / 31
    settle = lag_time(settle_level, parameters["tau_bias"], loop)
    ready = lag_time(parameters["ready_level"], parameters["tau_bias"], loop)
    return settle, ready


def minimize(function, start, scale, iterations=600):
    """Nelder-Mead simplex, enough for a handful of parameters."""
    start = np.asarray(start, dtype=float)
    simplex = [start] + [start + scale * unit for unit in np.eye(start.size)]
    values = [function(point) for point in simplex]
    for _ in range(iterations):
        order = np.argsort(values)
        simplex = [simplex[index] for index in order]
        values = [values[index] for index in order]
        centre = np.mean(simplex[:-1], axis=0)
        reflected = centre + (centre - simplex[-1])
        value = function(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - simplex[-1])
            expanded_value = function(expanded)
            simplex[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            simplex[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (simplex[-1] - centre)
            contracted_value = function(contracted)
            if contracted_value < values[-1]:
                simplex[-1], values[-1] = contracted, contracted_value
            else:
                simplex = [simplex[0] + 0.5 * (point - simplex[0]) for point in simplex]
                values = [function(point) for point in simplex]
    best = int(np.argmin(values))
    return simplex[best], values[best]


def fit_wake(codes, settle, ready):
    """tau_bias, tau_loop, tau_low and ready_level that bring the model's
    settle and READY times closest to the transistors' in a least-squares
    sense over the codes given (times in seconds)."""
    codes, settle, ready = (np.asarray(column, dtype=float) for column in (codes, settle, ready))
    if codes.size < 3 or settle.size != codes.size or ready.size != codes.size:
        raise RecordError("the wake fit needs settle and READY times at three codes or more")
    if np.any(settle <= 0) or np.any(ready <= 0) or not np.all(np.isfinite([*settle, *ready])):
        raise RecordError("wake times must be positive and finite")
    if np.any(ready <= settle):
        raise RecordError("READY rises before the outputs settle, which the model's order cannot follow")

    def unpack(point):
        # ready_level lies between the settle level and 1
        level = 0.99 + 0.01 / (1 + np.exp(-point[3]))
        return {"tau_bias": np.exp(point[0]), "tau_loop": np.exp(point[1]), "tau_low": np.exp(point[2]), "ready_level": level}

    def cost(point):
        parameters = unpack(point)
        total = 0.0
        for code, measured_settle, measured_ready in zip(codes, settle, ready):
            model_settle, model_ready = wake_times(parameters, code)
            total += (model_settle - measured_settle) ** 2 + (model_ready - measured_ready) ** 2
        return total / (2 * codes.size)

    start = [np.log(0.3 * settle.mean()), np.log(0.2 * settle.mean()), np.log(0.1 * settle.mean()), 0.0]
    point, value = minimize(cost, start, 0.5)
    point, value = minimize(cost, point, 0.1)
    parameters = {name: float(value) for name, value in unpack(point).items()}
    parameters["rms_error"] = float(np.sqrt(value))
    return parameters


def read_wake_figures(lines, corner):
    """Settle and READY times in seconds by code from the wake bench's printed
    lines at one corner ("wake tt code=4.0: settle_us=..., ready_us=...")."""
    pattern = re.compile(rf"^wake {re.escape(corner)} code=(\S+): (.*)$")
    times = {}
    for line in lines:
        match = pattern.match(line.strip())
        if not match:
            continue
        figures = printed_figures(match[2])
        try:
            code = int(round(float(match[1])))
        except ValueError:
            raise RecordError(f"unparsed code in {line.strip()!r}") from None
        if code in times:
            raise RecordError(f"code {code} appears twice at {corner}")
        if "settle_us" not in figures or "ready_us" not in figures:
            raise RecordError(f"no settle_us or ready_us at code {code}, {corner}")
        times[code] = (figures["settle_us"] * 1e-6, figures["ready_us"] * 1e-6)
    return times
