"""READY detector alone under mismatch: the replica compare ratio and the
window trips at the copy current and load level of codes 0, 16 and 31."""

import re
from pathlib import Path

import numpy as np

from .model_bench import Runs, read_wrdata
from .records import RecordError

CELL = "steer_ready"
# copy current and pair A load drop of the macro at tt (operating point at
# commit 83337c3), and the PTAT cell's READY bias
CODES = {0: (0.624e-6, 0.046), 16: (9.91e-6, 0.389), 31: (132.4e-6, 0.724)}
IRDY = 2.01e-6
RATIO_LOW, RATIO_HIGH, RATIO_STEP = 0.3, 1.1, 0.00025
WINDOW_SPAN, WINDOW_STEP = 0.035, 0.02e-3
CONNECTIONS = {
    "vdd": "vdd",
    "vss": "0",
    "pd": "pd",
    "pdb": "pdb",
    "irdy": "irdy",
    "la": "la",
    "lb": "lb",
    "icopy": "icopy",
    "irep": "irep",
    "iok": "iok",
    "wok": "wok",
    "rok": "rok",
}


def ports(netlist, cell=CELL):
    """Port names of a subcircuit, continuation lines included."""
    lines = Path(netlist).read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == cell:
            names = fields[2:]
            for following in lines[index + 1 :]:
                if not following.startswith("+"):
                    break
                names += following[1:].split()
            return [name for name in names if "=" not in name]
    raise RecordError(f"{netlist}: no subcircuit {cell}")


def instance(names):
    """Instance line of the detector, every port tied by its name. A port
    that the bench does not know stops the run, because tying it to a guessed
    level could hide a changed cell."""
    unknown = [name for name in names if name.lower() not in CONNECTIONS]
    if unknown:
        raise RecordError(f"{CELL} port {', '.join(unknown)} has no bench connection")
    return f"xready {' '.join(CONNECTIONS[name.lower()] for name in names)} {CELL}"


def sweeps():
    lines = []
    for code, (copy, drop) in CODES.items():
        lines += [
            f"alterparam copy = {copy:.6g}",
            f"alterparam drop = {drop:.6g}",
            "reset",
            f"dc irep {RATIO_LOW * copy:.6g} {RATIO_HIGH * copy:.6g} {RATIO_STEP * copy:.6g}",
            "let rok = v(rok)",
            f"wrdata ratio_{code}.dat rok",
            f"dc vwindow {-WINDOW_SPAN:.6g} {WINDOW_SPAN:.6g} {WINDOW_STEP:.6g}",
            "let wok = v(wok)",
            f"wrdata window_{code}.dat wok",
        ]
    return "\n".join(lines)


def crossings(axis, value, level):
    """Axis values where value crosses level, with the sense of each, the
    axis sorted first so that the sweep may run either way."""
    axis = np.asarray(axis, dtype=float)
    value = np.asarray(value, dtype=float)
    if axis.size < 2 or axis.size != value.size or not np.all(np.isfinite([*axis, *value])):
        raise RecordError("a sweep needs two or more finite points on both columns")
    order = np.argsort(axis)
    axis, value = axis[order], value[order]
    above = value >= level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        x0, x1, y0, y1 = axis[index], axis[index + 1], value[index], value[index + 1]
        found.append((float(x0 + (level - y0) * (x1 - x0) / (y1 - y0)), bool(above[index + 1])))
    return found


def ratio_trip(ratio, rok, vdd):
    """Replica over copy current at which rok rises; it must rise once."""
    found = crossings(ratio, rok, vdd / 2)
    if [rising for _, rising in found] != [True]:
        raise RecordError(f"rok crosses half supply {len(found)} times, or falls, over the ratio sweep")
    return found[0][0]


def window_trips(error, wok, vdd):
    """Lower and upper la - lb at which wok is high, from a sweep across the
    window; wok must rise once and then fall once."""
    found = crossings(error, wok, vdd / 2)
    if [rising for _, rising in found] != [True, False]:
        raise RecordError(f"wok does not rise and then fall once over the window sweep ({len(found)} crossings)")
    return found[0][0], found[1][0]


def measure(folder, vdd):
    """Replica ratio and window trips at every code from the sweep records."""
    figures = {}
    for code, (copy, _) in CODES.items():
        ratio = read_wrdata(folder / f"ratio_{code}.dat", ["rok"])
        window = read_wrdata(folder / f"window_{code}.dat", ["wok"])
        low, high = window_trips(window["scale"], window["wok"], vdd)
        figures[f"code{code}_ratio"] = ratio_trip(ratio["scale"] / copy, ratio["rok"], vdd)
        figures[f"code{code}_window_low_mv"] = low * 1e3
        figures[f"code{code}_window_high_mv"] = high * 1e3
    return figures


def run(folder):
    runs = Runs(folder)
    values = {"IRDY": f"{IRDY:.6g}", "INSTANCE": instance(ports(runs.netlist)), "SWEEPS": sweeps()}
    return measure(runs.run("detector", values), supply(runs.header))


def supply(header):
    match = re.search(r"^\.param vdd=(\S+)", Path(header).read_text(), re.M)
    if not match:
        raise RecordError(f"{header}: no supply parameter")
    return float(match[1])
