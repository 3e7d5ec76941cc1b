"""Figures of each testbench, from the records it leaves in its run folder."""

import math
import os
from pathlib import Path

import numpy as np

from .measure import (
    branch_deviation_pct,
    compliance_shift_pct,
    crossing_time,
    gain_error_db,
    mean_over,
    overshoot_pct,
    phase_margin_deg,
    settle_time,
)
from .records import RecordError, read_events, read_table

OUTPUTS = ["iout0", "iout1", "iout2", "iout3"]
# collector-emitter voltages of the PTAT pair and of both core pairs
NPN = ["vce_q1", "vce_q2", "vce_a_ref", "vce_a_tap", "vce_b_ref", "vce_b_tap"]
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


def vce_max(table):
    """Largest npn collector-emitter voltage in a record, in V."""
    return float(max(np.max(table[name]) for name in NPN))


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
    }


def wake(folder, prefix="wake"):
    runs = {run: wake_run(folder, run, prefix) for run in ("warm", "cold")}
    figures = {}
    for run, values in runs.items():
        for name, value in values.items():
            figures[f"{run}_{name}"] = value
    figures["error_db"] = max(values["error_db"] for values in runs.values())
    figures["settle_us"] = max(values["settle_us"] for values in runs.values())
    figures["ready_us"] = max(values["ready_us"] for values in runs.values())
    figures["ready_margin_us"] = min(values["ready_margin_us"] for values in runs.values())
    figures["vce_max_v"] = max(values["vce_max_v"] for values in runs.values())
    figures["overshoot_pct"] = max(values["overshoot_pct"] for values in runs.values())
    return figures


def settle(folder):
    return wake(folder, "settle")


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
    return {"error_db": error, "worst_code": code, "worst_output": output, "vce_max_v": vce_max(table)}


def branch(folder):
    table = read_table(folder / "branch.dat", ["ladder"] + OUTPUTS)
    check_running(table["ladder"], "branch")
    return {"deviation_pct": branch_deviation_pct([table[name][-1] for name in OUTPUTS])}


def compliance(folder):
    sweeps = []
    vce = []
    for index in range(len(OUTPUTS)):
        table = read_table(folder / f"compliance{index}.dat", ["vout", "iout", "ladder"] + NPN)
        check_running(table["ladder"], f"compliance sweep {index}")
        sweeps.append(table["iout"])
        vce.append(vce_max(table))
    return {"shift_pct": compliance_shift_pct(sweeps), "vce_max_v": max(vce)}


def loop(folder):
    table = read_table(folder / "loop.dat", ["frequency", "real", "imag"])
    margin, crossing = phase_margin_deg(table["frequency"], table["real"] + 1j * table["imag"])
    return {"pm_deg": margin, "crossover_mhz": crossing / 1e6}


def startup(folder):
    events = read_events(folder / "startup.events", ["ramp_end", "stop"])
    table = read_table(
        folder / "startup.dat", ["time", "vdd", "ladder", "ready"] + NPN, stop=events["stop"]
    )
    time = table["time"]
    check_running(table["ladder"][-1], "startup")
    # READY must stay low while VDD is still far from its level: a latch that
    # powers up set shows here (design review DR3)
    ramp = (time <= events["ramp_end"]) & (table["vdd"] < 0.8 * table["vdd"][-1])
    return {
        "time_us": settle_time(time, table["ladder"], events["ramp_end"], 0.01) * 1e6,
        "ready_ramp_v": float(table["ready"][ramp].max()),
        "vce_max_v": vce_max(table),
    }


def supply(folder, bench, scale):
    events = read_events(folder / f"{bench}.events", ["window", "stop"])
    table = read_table(folder / f"{bench}.dat", ["time", "idd"], stop=events["stop"])
    stop = events["stop"]
    return mean_over(table["time"], table["idd"], stop - events["window"], stop) * scale


def pd(folder):
    return {"idd_na": supply(folder, "pd", 1e9)}


def iq(folder):
    table = read_table(folder / "iq.dat", ["time", "ladder"])
    check_running(table["ladder"][-1], "iq")
    return {"idd_ua": supply(folder, "iq", 1e6)}


BENCHES = {
    "wake": wake,
    "settle": settle,
    "spread": spread,
    "gain": gain,
    "branch": branch,
    "compliance": compliance,
    "loop": loop,
    "startup": startup,
    "pd": pd,
    "iq": iq,
}


def measure(bench, folder):
    return BENCHES[bench](Path(folder))
