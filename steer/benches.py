"""Figures of each testbench, from the records it leaves in its run folder."""

import math
import os
from pathlib import Path

import numpy as np

from .measure import (
    branch_deviation_pct,
    compliance_shift_pct,
    crossing_time,
    drift,
    gain_error_db,
    last_rise,
    mean_over,
    overshoot_pct,
    phase_margin_deg,
    ready_while_unsettled,
    settle_time,
)
from .records import RecordError, read_events, read_table

OUTPUTS = ["iout0", "iout1", "iout2", "iout3"]
# collector-emitter voltages of the PTAT pair, both core pairs and the two REF
# diodes; the core's end dummies have every terminal on VSS and are left out
NPN = [
    "vce_q1",
    "vce_q2",
    "vce_a_ref",
    "vce_a_tap",
    "vce_b_ref",
    "vce_b_tap",
    "vce_ref_upper",
    "vce_ref_lower",
]
# a diode's VCE is its VBE and cannot saturate, so the REF diodes are left out of the smallest VCE
ACTIVE_NPN = NPN[:-2]
# supply ramps of the startup bench, as the deck names its records
RAMPS = {"1u": "1us", "10u": "10us", "1m": "1ms"}
# the macro has woken up this long after a ramp, so the smallest VCE is read from here on
SETTLED_AFTER_RAMP = 20e-6
# a dip's final values are read at the end of its window, where every output
# must move by less than a tenth of its 1% band over the last 10 us
DIP_FLAT_STRETCH = 10e-6
DIP_FLAT_LIMIT = 0.1 * 0.01
BOLTZMANN_OVER_Q = 8.617333262e-5
NF = 1.018


def ladder_floor(temperature):
    """Half the nominal top-to-bottom ladder voltage, below which the PTAT
    cell is taken as not running."""
    vt = BOLTZMANN_OVER_Q * (temperature + 273.15)
    return 0.5 * 31 * NF * vt * math.log(2) / 4


def run_temperature():
    return float(os.environ.get("SIGNOFF_TEMP", "27"))



def check_running(ladder, where):
    floor = ladder_floor(run_temperature())
    ladder = np.atleast_1d(ladder)
    if np.any(ladder < floor):
        raise RecordError(
            f"{where}: PTAT cell not running (ladder {ladder.min() * 1e3:.2f} mV, floor {floor * 1e3:.2f} mV)"
        )


def npn_vce(table, rows=None, names=NPN):
    values = np.vstack([table[name] for name in names])
    if rows is not None:
        values = values[:, rows]
    if values.size == 0:
        raise RecordError("no samples to read the npn collector-emitter voltages from")
    return values


def vce_max(table, rows=None):
    """Largest npn collector-emitter voltage in a record, in V."""
    return float(npn_vce(table, rows).max())


def vce_min(table, rows=None):
    """Smallest collector-emitter voltage of the active npn devices over the
    given rows of a record, in V; a saturated device shows as a value near zero."""
    return float(npn_vce(table, rows, ACTIVE_NPN).min())



def wake_run(folder, run, prefix="wake"):
    events = read_events(folder / f"{prefix}_{run}.events", ["stop", "code"])
    table = read_table(
        folder / f"{prefix}_{run}.dat",
        ["time", "vdd", "pd", "ready", "iref"] + OUTPUTS + NPN,
        stop=events["stop"],
    )
    time = table["time"]
    vdd = table["vdd"][-1]
    fall = crossing_time(time, table["pd"], vdd / 2, rising=False, after=0.0)

    iref = table["iref"][-1]
    final = [table[name][-1] for name in OUTPUTS]
    error, _, _ = gain_error_db([events["code"]], [iref], [[value] for value in final])

    settle_1 = max(settle_time(time, table[name], fall, 0.01) for name in OUTPUTS)
    settle_5 = max(settle_time(time, table[name], fall, 0.05) for name in OUTPUTS)
    ready = crossing_time(time, table["ready"], vdd / 2, rising=True, after=fall) - fall
    overshoot = max(overshoot_pct(time, table[name], fall) for name in OUTPUTS)
    return {
        "error_db": error,
        "overshoot_pct": overshoot,
        "settle_us": settle_1 * 1e6,
        "ready_us": ready * 1e6,
        "ready_margin_us": (ready - settle_5) * 1e6,
        "vce_max_v": vce_max(table),
        "vce_min_v": vce_min(table, time >= fall + settle_1),
    }


def worst_of(runs, label, highest, lowest):
    """Each run's figures under its label, then the worst over the runs."""
    figures = {}
    for key, values in runs.items():
        for name, value in values.items():
            figures[f"{label(key)}_{name}"] = value
    for name in highest:
        figures[name] = max(values[name] for values in runs.values())
    for name in lowest:
        figures[name] = min(values[name] for values in runs.values())
    return figures


def wake(folder, prefix="wake"):
    runs = {run: wake_run(folder, run, prefix) for run in ("warm", "cold")}
    return worst_of(
        runs,
        lambda run: run,
        ["error_db", "settle_us", "ready_us", "vce_max_v", "overshoot_pct"],
        ["ready_margin_us", "vce_min_v"],
    )


def settle(folder):
    return wake(folder, "settle")


def dip_label(level):
    return f"{level:.1f}".replace(".", "v")


def dip_run(table, events, number, stop):
    """Figures of one supply dip, read from its start to stop. The outputs'
    values at stop are their final values, so they must have stopped moving
    there."""
    where = f"dip {number}"
    supply = events["supply"]
    level = events[f"level_{number}"]
    start = events[f"start_{number}"]
    back = start + events["fall"] + events["hold"] + events["rise"]
    time = table["time"]
    if not start < back < stop <= time[-1] * (1 + 1e-9):
        raise RecordError(f"{where}: schedule does not fit the record")

    # the record's supply must follow the schedule that the events give
    expected = {start: supply, start + events["fall"] + events["hold"] / 2: level, back: supply}
    for moment, value in expected.items():
        found = float(np.interp(moment, time, table["vdd"]))
        if abs(found - value) > 0.02 * value:
            raise RecordError(f"{where}: supply {found:.3g} V at {moment:.3g} s where the schedule has {value:.3g} V")

    span = time <= stop
    time = time[span]
    vdd = table["vdd"][span]
    ready = table["ready"][span]
    outputs = [table[name][span] for name in OUTPUTS]
    check_running(table["ladder"][span][-1], where)
    if stop - DIP_FLAT_STRETCH < back:
        raise RecordError(f"{where}: window ends less than {DIP_FLAT_STRETCH * 1e6:.3g} us after the return")
    for name, output in zip(OUTPUTS, outputs):
        moved = drift(time, output, stop, DIP_FLAT_STRETCH)
        if moved > DIP_FLAT_LIMIT:
            raise RecordError(
                f"{where}: {name} still moving at the end of the window, by {moved * 100:.3g}% over its"
                f" last {DIP_FLAT_STRETCH * 1e6:.3g} us, so its final value is not settled"
            )
    finals = [output[-1] for output in outputs]

    ready_high = ready_while_unsettled(time, vdd, ready, outputs, finals, start, stop)
    rise = last_rise(time, vdd, ready, start, stop) - back
    settle_5 = max(settle_time(time, output, back, 0.05, final) for output, final in zip(outputs, finals))
    settle_1 = max(settle_time(time, output, back, 0.01, final) for output, final in zip(outputs, finals))
    return {
        "ready_high_us": ready_high * 1e6,
        "ready_us": rise * 1e6,
        "ready_margin_us": (rise - settle_5) * 1e6,
        "settle_us": settle_1 * 1e6,
    }


def dip(folder):
    events = read_events(
        folder / "dip.events",
        ["stop", "supply", "fall", "hold", "rise", "start_1", "level_1", "start_2", "level_2"],
    )
    table = read_table(folder / "dip.dat", ["time", "vdd", "ready", "ladder"] + OUTPUTS, stop=events["stop"])
    if not events["start_1"] < events["start_2"]:
        raise RecordError("dip: the second dip starts before the first")
    runs = {
        events["level_1"]: dip_run(table, events, 1, events["start_2"]),
        events["level_2"]: dip_run(table, events, 2, events["stop"]),
    }
    return worst_of(
        runs,
        lambda level: f"dip{dip_label(level)}",
        ["ready_high_us", "ready_us", "settle_us"],
        ["ready_margin_us"],
    )


def spread(folder):
    table = read_table(folder / "spread.dat", ["code", "iref", "ladder"] + OUTPUTS, scale="code")
    check_running(table["ladder"], "spread")
    figures = {}
    for code, current in zip(table["code"], table["iout0"]):
        if current <= 0:
            raise RecordError(f"spread: output 0 not positive at code {code:g}")
        figures[f"iout{int(round(code))}_ua"] = current * 1e6
    return figures


def gain(folder):
    table = read_table(folder / "gain.dat", ["code", "iref", "ladder"] + OUTPUTS + NPN)
    check_running(table["ladder"], "gain")
    error, code, output = gain_error_db(
        table["code"], table["iref"], [table[name] for name in OUTPUTS]
    )
    return {
        "error_db": error,
        "worst_code": code,
        "worst_output": output,
        "vce_max_v": vce_max(table),
        "vce_min_v": vce_min(table),
    }


def branch(folder):
    table = read_table(folder / "branch.dat", ["ladder"] + OUTPUTS)
    check_running(table["ladder"], "branch")
    return {"deviation_pct": branch_deviation_pct([table[name][-1] for name in OUTPUTS])}


def compliance(folder):
    sweeps = []
    highest = []
    lowest = []
    for index in range(len(OUTPUTS)):
        table = read_table(folder / f"compliance{index}.dat", ["vout", "iout", "ladder"] + NPN)
        check_running(table["ladder"], f"compliance sweep {index}")
        sweeps.append(table["iout"])
        highest.append(vce_max(table))
        lowest.append(vce_min(table))
    return {"shift_pct": compliance_shift_pct(sweeps), "vce_max_v": max(highest), "vce_min_v": min(lowest)}


def loop(folder):
    table = read_table(folder / "loop.dat", ["frequency", "real", "imag"])
    margin, crossing = phase_margin_deg(table["frequency"], table["real"] + 1j * table["imag"])
    return {"pm_deg": margin, "crossover_mhz": crossing / 1e6}


def check_ramp(time, vdd, ramp_end, where):
    """The supply must be halfway up at half the stated ramp time, so that a
    record and its event list cannot disagree about the ramp."""
    final = vdd[-1]
    if final <= 0:
        raise RecordError(f"{where}: supply never rises")
    middle = float(np.interp(ramp_end / 2, time, vdd))
    if abs(middle / final - 0.5) > 0.02:
        raise RecordError(
            f"{where}: supply at {middle:.3g} V halfway through a {ramp_end:.3g} s ramp to {final:.3g} V"
        )


def startup_ramp(folder, ramp):
    where = f"startup, {RAMPS[ramp]} ramp"
    events = read_events(folder / f"startup_{ramp}.events", ["ramp_end", "stop"])
    table = read_table(
        folder / f"startup_{ramp}.dat", ["time", "vdd", "ladder", "ready"] + NPN, stop=events["stop"]
    )
    time = table["time"]
    ramp_end = events["ramp_end"]
    check_ramp(time, table["vdd"], ramp_end, where)
    check_running(table["ladder"][-1], where)
    settle = settle_time(time, table["ladder"], ramp_end, 0.01)

    # READY must stay low from the start of the ramp until the PTAT current
    # enters its 1% band for good, which on a slow ramp is well before the
    # ramp ends: a latch that powers up set shows here (design review DR3)
    alive = settle_time(time, table["ladder"], 0.0, 0.01, hold=0.1 * (time[-1] - ramp_end))
    early = time <= alive
    return {
        "time_us": settle * 1e6,
        "ready_ramp_v": float(table["ready"][early].max()),
        "vce_max_v": vce_max(table),
        "vce_min_v": vce_min(table, time >= ramp_end + SETTLED_AFTER_RAMP),
    }


def startup(folder):
    ramps = {ramp: startup_ramp(folder, ramp) for ramp in RAMPS}
    return worst_of(
        ramps,
        lambda ramp: f"ramp_{RAMPS[ramp]}",
        ["time_us", "ready_ramp_v", "vce_max_v"],
        ["vce_min_v"],
    )


def supply(folder, bench, scale):
    events = read_events(folder / f"{bench}.events", ["window", "stop"])
    table = read_table(folder / f"{bench}.dat", ["time", "idd"], stop=events["stop"])
    stop = events["stop"]
    return mean_over(table["time"], table["idd"], stop - events["window"], stop) * scale


def pd(folder):
    return {"idd_na": supply(folder, "pd", 1e9)}


def iq(folder):
    """Supply current of the settled macro, which must have raised READY by
    the end of the run."""
    table = read_table(folder / "iq.dat", ["time", "ladder", "vdd", "ready"])
    check_running(table["ladder"][-1], "iq")
    if table["ready"][-1] < table["vdd"][-1] / 2:
        raise RecordError("iq: READY is low at the end of the run")
    return {"idd_ua": supply(folder, "iq", 1e6)}


NOISE_CODES = (0, 16, 31)


def noise(folder):
    """Output 0's current noise density at 1 kHz and 100 kHz, and its rms from
    1 kHz to 1 MHz, at each code the deck ran."""
    figures = {}
    for code in NOISE_CODES:
        events = read_events(folder / f"noise_{code}.events", ["iout0", "ladder"])
        check_running(events["ladder"], f"noise, code {code}")
        table = read_table(folder / f"noise_{code}.dat", ["frequency", "density"], stop=1e6, scale="frequency")
        frequency, density = table["frequency"], table["density"]
        if frequency[0] > 1e3 or frequency[-1] < 1e6:
            raise RecordError(f"noise, code {code}: spectrum does not cover 1 kHz to 1 MHz")
        band = (frequency >= 1e3) & (frequency <= 1e6)
        power = np.trapezoid(density[band] ** 2, frequency[band])
        figures[f"code{code}_iout_ua"] = events["iout0"] * 1e6
        figures[f"code{code}_density_1k_pa"] = float(np.interp(1e3, frequency, density)) * 1e12
        figures[f"code{code}_density_100k_pa"] = float(np.interp(1e5, frequency, density)) * 1e12
        figures[f"code{code}_rms_na"] = math.sqrt(power) * 1e9
    return figures


def supply_sweep(folder):
    """Change of each code's mean output current from 3.0 to 3.6 V of supply,
    in percent of its value at 3.3 V."""
    table = read_table(folder / "supply.dat", ["code", "supply", "ladder"] + OUTPUTS, scale="code")
    check_running(table["ladder"], "supply")
    figures = {}
    for code in NOISE_CODES:
        rows = table["code"] == code
        levels = {round(float(level), 3): index for index, level in zip(np.nonzero(rows)[0], table["supply"][rows])}
        if sorted(levels) != [3.0, 3.3, 3.6]:
            raise RecordError(f"supply, code {code}: expected 3.0, 3.3 and 3.6 V, found {sorted(levels)}")
        mean = {level: np.mean([table[name][index] for name in OUTPUTS]) for level, index in levels.items()}
        if min(mean.values()) <= 0:
            raise RecordError(f"supply, code {code}: output current not positive")
        figures[f"code{code}_iout_ua"] = mean[3.3] * 1e6
        figures[f"code{code}_change_pct"] = (mean[3.6] - mean[3.0]) / mean[3.3] * 100
    return figures


CODE_PINS = ["c4", "c3", "c2", "c1", "c0"]


def code_step_run(folder, run):
    """Time from the first CODE pin edge until every output stays within 1% of
    its final value, and the lowest READY voltage from that edge on."""
    where = f"code step, {run} run"
    events = read_events(folder / f"code_step_{run}.events", ["stop", "code_from", "code_to"])
    table = read_table(
        folder / f"code_step_{run}.dat", ["time", "vdd", "ready"] + CODE_PINS + OUTPUTS, stop=events["stop"]
    )
    time = table["time"]
    vdd = table["vdd"][-1]
    start, stop = int(events["code_from"]), int(events["code_to"])
    if (start > stop) != (run == "down"):
        raise RecordError(f"{where}: code {start} to {stop} is not a step {run}")

    edges = []
    for bit, pin in zip(range(4, -1, -1), CODE_PINS):
        rising = bool(stop >> bit & 1)
        if rising != bool(start >> bit & 1):
            edges.append(crossing_time(time, table[pin], vdd / 2, rising=rising, after=0.0))
    if not edges:
        raise RecordError(f"{where}: no CODE pin changes")
    edge = min(edges)

    before = time < edge
    if not before.any() or table["ready"][before][-1] < vdd / 2:
        raise RecordError(f"{where}: READY is low before the step, so the macro is not awake")
    for name in OUTPUTS:
        if (table[name][-1] < table[name][before][-1]) != (run == "down"):
            raise RecordError(f"{where}: {name} does not move {run}")

    settle = max(settle_time(time, table[name], edge, 0.01) for name in OUTPUTS)
    return settle * 1e6, float(table["ready"][time >= edge].min())


def code_step(folder):
    down, ready_down = code_step_run(folder, "down")
    up, ready_up = code_step_run(folder, "up")
    return {"step_down_us": down, "step_up_us": up, "ready_min_v": min(ready_down, ready_up)}


BENCHES = {
    "wake": wake,
    "settle": settle,
    "dip": dip,
    "spread": spread,
    "gain": gain,
    "branch": branch,
    "compliance": compliance,
    "loop": loop,
    "startup": startup,
    "pd": pd,
    "iq": iq,
    "noise": noise,
    "supply": supply_sweep,
    "code_step": code_step,
}


def measure(bench, folder):
    return BENCHES[bench](Path(folder))
