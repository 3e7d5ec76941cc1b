"""Icarus testbench of the SystemVerilog pin model, and the counts it prints."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .records import RecordError

SOURCES = ["rtl/binary_steer.sv", "benches/binary_steer_tb.sv"]
TOP = "binary_steer_tb"
COUNTS = ["checks", "failures", "samples", "unknown_outputs", "warnings_expected"]
WARNING = "binary_steer: PD or CODE unknown at"
FAILED = "failed: "
TIME_LIMIT_S = 300
# the resets that the macro's READY latch must have: power-down, the power-on
# reset and the complements of the headroom, bias-good and load-drop flags. The
# model keeps READY high through a CODE change, although a step from 31 to 0
# drops the load-drop flag and so READY in the macro (an open item).
LATCH = "ready_q"
LATCH_FEEDBACK = "ready_qb"
LATCH_RESETS = {"pd", "por", "hok_bar", "bg_bar", "iok_bar"}
FLAG_COMPLEMENTS = {"hok": "hok_bar", "bg": "bg_bar", "iok": "iok_bar"}


def read_log(path):
    """Counts of a finished testbench run.

    The log must hold each count exactly once. A warning count that differs
    from the testbench's own expectation adds one failure, because the model
    must report every unknown input it meets.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: log not found")

    counts = {}
    warnings = 0
    failed_lines = 0
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if WARNING in text:
            warnings += 1
        if text.startswith(FAILED):
            failed_lines += 1
        name = text.split("=", 1)[0].strip()
        if name not in COUNTS:
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", text)
        if not match:
            raise RecordError(f"{path}:{number}: garbled count: {text!r}")
        if name in counts:
            raise RecordError(f"{path}:{number}: {name} printed twice")
        counts[name] = int(match.group(2))

    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}; the run did not finish")
    if counts["checks"] == 0 or counts["samples"] == 0:
        raise RecordError(f"{path}: the testbench checked nothing")
    if failed_lines != counts["failures"]:
        raise RecordError(
            f"{path}: {failed_lines} failure lines against failures = {counts['failures']}"
        )

    return {
        "failures": counts["failures"] + (warnings != counts["warnings_expected"]),
        "unknown_outputs": counts["unknown_outputs"],
        "checks": counts["checks"],
        "samples": counts["samples"],
        "warnings": warnings,
    }


def cell_devices(path, cell="steer_ctrl"):
    """Drain, gate, source and kind of each hv MOS device of one subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: netlist not found")

    lines = []
    for line in path.read_text().lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    inside = False
    found = False
    devices = []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = found = True
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("x"):
            for kind in ("sg13_hv_nmos", "sg13_hv_pmos"):
                if kind in fields[1:6]:
                    devices.append((kind[-4:], *fields[1:4]))

    if not found:
        raise RecordError(f"{path}: no subcircuit {cell}")
    return devices


def latch_resets(path, cell="steer_ctrl"):
    """Gates of the nmos devices that pull the READY latch low, less its own
    feedback, read from the cell's netlist."""
    gates = set()
    for kind, drain, gate, source in cell_devices(path, cell):
        if kind == "nmos" and {drain, source} == {LATCH, "vss"}:
            gates.add(gate)
    if not gates:
        raise RecordError(f"{path}: no nmos pulls {LATCH} low in {cell}")
    return gates - {LATCH_FEEDBACK}


def inverters(path, cell="steer_ctrl"):
    """(input, output) of every static inverter in the cell: an nmos to vss and
    a pmos to vdd that share their gate and drain."""
    devices = cell_devices(path, cell)
    pulls = {
        kind: {(gate, drain if source == rail else source) for k, drain, gate, source in devices
               if k == kind and rail in (drain, source)}
        for kind, rail in (("nmos", "vss"), ("pmos", "vdd"))
    }
    return pulls["nmos"] & pulls["pmos"]


def missing_complements(path, cell="steer_ctrl"):
    """Supply flags whose latch reset is not their complement through an inverter."""
    pairs = inverters(path, cell)
    return {
        flag for flag, bar in FLAG_COMPLEMENTS.items() if (flag, bar) not in pairs and (bar, flag) not in pairs
    }


def call(command, folder, log):
    try:
        result = subprocess.run(
            command,
            cwd=folder,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=TIME_LIMIT_S,
        )
    except FileNotFoundError:
        raise RecordError(f"{command[0]} not found")
    except subprocess.TimeoutExpired:
        raise RecordError(f"{command[0]} ran past {TIME_LIMIT_S} s")
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise RecordError(f"{command[0]} exited with {result.returncode}, see {log}")


def run(folder, root=".", sources=SOURCES, top=TOP):
    """Compile and run the testbench in folder and read its counts."""
    folder = Path(folder).resolve()
    root = Path(root).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = [str(root / source) for source in sources]
    for file in files:
        if not Path(file).is_file():
            raise RecordError(f"{file}: source not found")

    image = folder / f"{top}.vvp"
    call(["iverilog", "-g2012", "-s", top, "-o", str(image), *files], folder, folder / "compile.log")
    call(["vvp", "-n", str(image)], folder, folder / "digital.log")
    return read_log(folder / "digital.log")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m steer.digital")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/digital"))
    parser.add_argument("--root", default=".")
    parser.add_argument(
        "--netlist", default=os.environ.get("SIGNOFF_NETLIST", "cells/steer_ctrl.spice")
    )
    arguments = parser.parse_args(argv)

    try:
        resets = latch_resets(arguments.netlist)
        missing = missing_complements(arguments.netlist)
        figures = run(arguments.dir, arguments.root)
    except RecordError as error:
        print(f"error: digital: {error}", file=sys.stderr)
        return 1

    if resets != LATCH_RESETS:
        print(
            f"error: digital: the READY latch is reset by {', '.join(sorted(resets))}, "
            f"the model by {', '.join(sorted(LATCH_RESETS))}",
            file=sys.stderr,
        )
        figures["failures"] += 1
    if missing:
        print(
            f"error: digital: no inverter between {', '.join(sorted(missing))} and the latch reset",
            file=sys.stderr,
        )
        figures["failures"] += 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
