"""Figures of merit from the testbench records."""

import math

import numpy as np

from .records import RecordError


def ideal_gain(code):
    return 2.0 ** ((np.asarray(code, dtype=float) - 16.0) / 4.0)


def gain_error_db(codes, iref, outputs):
    """Largest |20 log10(Iout / (G(code) Iref))| over codes and outputs.

    outputs holds one array per output, each aligned with codes. Returns the
    error with the code and output index where it occurs.
    """
    codes = np.asarray(codes, dtype=float)
    iref = np.asarray(iref, dtype=float)
    currents = np.vstack([np.asarray(column, dtype=float) for column in outputs])
    if codes.size == 0:
        raise RecordError("no codes to compare")
    if np.any(iref <= 0):
        raise RecordError("reference current is not positive")
    if np.any(currents <= 0):
        raise RecordError("an output current is not positive (wrong sign or dead output)")

    errors = np.abs(20.0 * np.log10(currents / (ideal_gain(codes) * iref)))
    output, row = np.unravel_index(np.argmax(errors), errors.shape)
    return float(errors[output, row]), int(codes[row]), int(output)


def branch_deviation_pct(currents):
    """Deviation of the first branch from the mean, scaled so that its sigma
    over samples estimates the branch-to-branch sigma/mean."""
    currents = np.asarray(currents, dtype=float)
    count = currents.size
    if count < 2:
        raise RecordError("branch deviation needs at least two branches")
    mean = currents.mean()
    if mean <= 0:
        raise RecordError("branch currents are not positive")
    return float(100.0 * (currents[0] - mean) / mean * math.sqrt(count / (count - 1)))


def compliance_shift_pct(sweeps):
    """Worst 100 x (max - min) / mean over the outputs' sweeps."""
    worst = None
    for current in sweeps:
        current = np.asarray(current, dtype=float)
        if current.size < 2:
            raise RecordError("a compliance sweep has fewer than two points")
        mean = current.mean()
        if mean <= 0:
            raise RecordError("an output current is not positive")
        shift = 100.0 * (current.max() - current.min()) / mean
        worst = shift if worst is None else max(worst, shift)
    if worst is None:
        raise RecordError("no compliance sweeps")
    return float(worst)


def crossing_time(time, value, level, rising=True, after=None):
    """First time after 'after' at which value crosses level in the given sense."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start = 0 if after is None else int(np.searchsorted(time, after, side="left"))
    above = value >= level if rising else value <= level
    for index in range(max(start, 1), time.size):
        if above[index] and not above[index - 1]:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = value[index - 1], value[index]
            crossing = t1 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if after is None or crossing >= after:
                return float(crossing)
    sense = "rising" if rising else "falling"
    raise RecordError(f"no {sense} crossing of {level:.6g} after {after}")


def settle_time(time, value, start, tolerance, final=None, hold=None):
    """Time from start until value enters, and stays within, tolerance x |final|
    of final. final defaults to the last sample. The band must hold for at
    least 'hold' seconds before the record ends (default: a tenth of the
    window), so that a signal still moving at the end is never reported as
    settled."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time[-1] <= start:
        raise RecordError("record ends before the settling window starts")
    if final is None:
        final = value[-1]
    band = abs(final) * tolerance
    if band <= 0:
        raise RecordError("final value is zero, settling band is empty")
    if hold is None:
        hold = 0.1 * (time[-1] - start)

    begin = int(np.searchsorted(time, start, side="left"))
    outside = np.nonzero(np.abs(value[begin:] - final) > band)[0]
    if outside.size == 0:
        settled = start
    else:
        last = begin + int(outside[-1])
        if last == time.size - 1:
            raise RecordError("never settles within the band before the record ends")
        t0, t1 = time[last], time[last + 1]
        e0 = abs(value[last] - final) - band
        e1 = abs(value[last + 1] - final) - band
        settled = t1 if e0 == e1 else t0 + e0 * (t1 - t0) / (e0 - e1)
        settled = max(settled, start)
    if time[-1] - settled < hold:
        raise RecordError(
            f"settled only {time[-1] - settled:.3g} s before the record ends, less than {hold:.3g} s"
        )
    return float(settled - start)


def overshoot_pct(time, value, start, window=100e-9, final=None):
    """Largest average of value over any window-long stretch after start,
    in percent above final (final defaults to the last sample). Averaging
    over the window drops the nanosecond feedthrough of a supply or PD edge,
    which no load of a bias line sees."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time[-1] - start < window:
        raise RecordError("record after the start is shorter than the averaging window")
    if final is None:
        final = value[-1]
    if final <= 0:
        raise RecordError("final value is not positive")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    begin = np.arange(start, time[-1] - window, window / 20)
    averages = (np.interp(begin + window, time, area) - np.interp(begin, time, area)) / window
    return float(100 * (averages.max() / final - 1))


def window_averages(time, value, centres, window=100e-9):
    """Average of value over the window centred on each of the given times."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if time.size < 2 or centres.size == 0:
        raise RecordError("no samples to average")
    if centres.min() - window / 2 < time[0] or centres.max() + window / 2 > time[-1] * (1 + 1e-9):
        raise RecordError("averaging window reaches past the record")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    return (np.interp(centres + window / 2, time, area) - np.interp(centres - window / 2, time, area)) / window


def drift(time, value, stop, stretch, window=100e-9):
    """How far the window average of value moves over the stretch that ends
    at stop, as a fraction of its value at stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    centres = np.linspace(stop - stretch + window / 2, stop - window / 2, 201)
    averages = window_averages(time, value, centres, window)
    final = float(np.interp(stop, time, value))
    if final == 0:
        raise RecordError("value is zero at the end of the stretch")
    return float((averages.max() - averages.min()) / abs(final))


def ready_while_unsettled(time, vdd, ready, outputs, finals, start, stop, tolerance=0.05, window=100e-9):
    """Time between start and stop during which READY stands above half the
    instantaneous supply while the window average of any output lies more
    than tolerance x final from its final value."""
    time = np.asarray(time, dtype=float)
    step = window / 20
    centres = np.arange(start + window / 2, stop - window / 2, step)
    if centres.size < 2:
        raise RecordError("stretch to read is shorter than the averaging window")
    high = np.interp(centres, time, ready) > np.interp(centres, time, vdd) / 2
    outside = np.zeros(centres.size, dtype=bool)
    for value, final in zip(outputs, finals):
        if final <= 0:
            raise RecordError("final value is not positive")
        outside |= np.abs(window_averages(time, value, centres, window) - final) > tolerance * final
    return float(np.count_nonzero(high & outside) * step)


def last_rise(time, vdd, ready, start, stop):
    """Time at which READY last rose through half the instantaneous supply
    between start and stop, or start when it never fell there. READY must be
    high at stop."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise RecordError("no samples between start and stop")
    t = time[inside]
    margin = np.asarray(ready, dtype=float)[inside] - np.asarray(vdd, dtype=float)[inside] / 2
    if margin[-1] <= 0:
        raise RecordError(f"READY is low at {stop:.6g} s")
    low = np.nonzero(margin <= 0)[0]
    if low.size == 0:
        return float(start)
    index = int(low[-1])
    t0, t1 = t[index], t[index + 1]
    m0, m1 = margin[index], margin[index + 1]
    return float(t0 + (t1 - t0) * (-m0) / (m1 - m0))


def mean_over(time, value, start, stop):
    """Time average of value over [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if stop <= start:
        raise RecordError("empty averaging window")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise RecordError("record does not cover the averaging window")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def phase_margin_deg(frequency, loop_gain):
    """180 degrees plus the phase of the loop gain where its magnitude first
    falls through 1. The loop gain must be positive real at low frequency
    (negative feedback with the break's sign taken out)."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2:
        raise RecordError("loop record has fewer than two frequencies")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise RecordError("loop frequencies are not positive and increasing")

    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90:
        raise RecordError(
            f"loop gain phase is {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, so the feedback is positive"
        )
    if magnitude[0] < 1:
        raise RecordError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise RecordError("loop gain never falls below 1")
    index = int(below[0])
    x0, x1 = math.log(frequency[index - 1]), math.log(frequency[index])
    y0, y1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    fraction = (0.0 - y0) / (y1 - y0)
    crossing = math.exp(x0 + fraction * (x1 - x0))
    phase_at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(180.0 + phase_at), float(crossing)
