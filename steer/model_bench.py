"""Model bench: block runs at the corner, the model's fit, and the model
against the whole macro on transistors."""

import os
import re
import subprocess
from pathlib import Path
from string import Template

import numpy as np

from .benches import NF, OUTPUTS, check_running
from .model import (
    balance_point,
    fit_beta,
    fit_core,
    fit_ladder,
    fit_mirror,
    gain_difference_db,
    thermal_voltage,
)
from .model_sweeps import temperature_errors, worst_point
from .records import RecordError, read_table

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
VERILOG_A = ROOT / "models" / "binary_steer.va"
KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
IREF = 5e-6
CORE_CODES = list(range(0, 32, 2)) + [31]
# tail B range of the mirror fit: codes 0 to 31 with a margin
TAIL_LOW = 0.9 * IREF * 2 ** (-16 / 4)
TAIL_HIGH = 1.1 * IREF * 2 ** (15 / 4)
# the model's own gain against G at both ends of the temperature range
OWN_TEMPERATURES = [0, 100]
OWN_CODES = range(4, 29)
SWEEP_SPAN = 0.08
SWEEP_POINTS = 41
TIMEOUT = 900
FAILURES = re.compile(r"^\s*(error|fatal|.*timestep too small|.*simulation interrupted|.*no such file)", re.I)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RecordError(f"{name} is not set; the model bench runs under signoff")
    return value


def kit_osdi(header):
    """The kit's compiled device models, found beside the model files that
    the header loads."""
    text = Path(header).read_text()
    match = re.search(r"^\.lib\s+(\S+)/models/\S+", text, re.M)
    if not match:
        raise RecordError(f"{header}: no kit model library to locate the kit's OSDI files from")
    folder = Path(match.group(1)) / "osdi"
    paths = [folder / name for name in KIT_OSDI]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise RecordError(f"kit OSDI files missing: {', '.join(missing)}")
    return paths


class Runs:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.temperature = float(environment("SIGNOFF_TEMP"))
        self.osdi = kit_osdi(self.header)

    def prepare(self, name, values, osdi=(), deck=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        mapping = {"ROOT": str(ROOT), "SIGNOFF_HEADER": self.header, "SIGNOFF_NETLIST": self.netlist}
        mapping.update(values)
        deck = Template((DECKS / f"{deck or name}.sp").read_text()).safe_substitute(mapping)
        (folder / "run.sp").write_text(deck)
        init = ["set num_threads=1", "set ng_nomodcheck"]
        init += [f"osdi {path}" for path in [*self.osdi, *osdi]]
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
        return folder

    def start(self, name, values=None, osdi=(), deck=None):
        folder = self.prepare(name, values or {}, osdi, deck)
        process = subprocess.Popen(
            ["ngspice", "-b", "run.sp", "-o", "run.log"],
            cwd=folder,
            stdout=subprocess.DEVNULL,
            stderr=subprocess.STDOUT,
        )
        return folder, process

    def finish(self, folder, process):
        try:
            code = process.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            process.kill()
            raise RecordError(f"{folder.name}: ngspice timed out after {TIMEOUT} s") from None
        log = folder / "run.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        failed = [line.strip() for line in text.splitlines() if FAILURES.match(line)]
        if code != 0 or failed:
            detail = failed[0] if failed else f"exit status {code}"
            raise RecordError(f"{folder.name}: ngspice failed: {detail}")
        return folder

    def run(self, name, values=None, osdi=(), deck=None):
        return self.finish(*self.start(name, values, osdi, deck))


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    table = read_table(path, [])
    header = list(table)
    if len(header) != len(names) + 1:
        raise RecordError(f"{path}: {len(header)} columns where {len(names) + 1} are expected")
    return {name: table[column] for name, column in zip(["scale", *names], header)}


def ladder_fit(runs):
    folder = runs.run("ladder")
    table = read_table(folder / "ladder.dat", ["code", "iload", "vc", "ref", "vcc", "vcn", "ladder"])
    check_running(table["ladder"], "model ladder run")
    if table["code"].size != 40:
        raise RecordError(f"ladder run holds {table['code'].size} operating points of 40")
    fit = fit_ladder(table["code"], table["iload"], table["vc"])
    centre = (table["code"] == 16) & (table["iload"] == 0)
    bias = {name: float(table[name][centre][0]) for name in ("ref", "vcc", "vcn")}
    return fit, bias


def core_sweeps(ladder, temperature):
    lines = []
    vt = thermal_voltage(temperature)
    for code in CORE_CODES:
        control = (code - 16) * ladder["step"] + ladder["ladder_offset"]
        expected = IREF * np.exp(control / (NF * vt))
        low, high = expected * (1 - SWEEP_SPAN), expected * (1 + SWEEP_SPAN)
        lines += [
            f"alterparam vc = {control:.9e}",
            "reset",
            f"dc itailb {low:.9e} {high:.9e} {(high - low) / (SWEEP_POINTS - 1):.9e}",
            "let vdiff = v(la) - v(lb)",
            "let ibase = i(vctl)",
            "let vtaila = v(taila)",
            "let vtailb = v(tailb)",
            f"wrdata core_{code}.dat vdiff ibase vtaila vtailb",
        ]
    return "\n".join(lines)


def core_fit(runs, ladder, bias):
    values = {
        "REF": f"{bias['ref']:.9g}",
        "VCC": f"{bias['vcc']:.9g}",
        "IREF": f"{IREF:.9g}",
        "SWEEPS": core_sweeps(ladder, runs.temperature),
    }
    folder = runs.run("core", values)
    control, gain, base, tails = [], [], [], {}
    for code in CORE_CODES:
        table = read_wrdata(folder / f"core_{code}.dat", ["vdiff", "ibase", "vtaila", "vtailb"])
        current, ibase, vtaila, vtailb = balance_point(
            table["scale"], table["vdiff"], table["ibase"], table["vtaila"], table["vtailb"]
        )
        control.append((code - 16) * ladder["step"] + ladder["ladder_offset"])
        gain.append(current / IREF)
        base.append(ibase)
        tails[code] = (vtaila, vtailb)
    fit = fit_core(control, gain, IREF, runs.temperature)
    fit.update(fit_beta(IREF, base))
    return fit, tails[16]


def mirror_fit(runs, bias, tails):
    values = {
        "VCN": f"{bias['vcn']:.9g}",
        "TAILA": f"{tails[0]:.9g}",
        "TAILB": f"{tails[1]:.9g}",
        "GATE_LOW": "0.3",
        "GATE_HIGH": "1.6",
    }
    folder = runs.run("mirror", values)
    names = ["iref", "taila", "tailb", *OUTPUTS]
    table = read_wrdata(folder / "mirror.dat", names)
    return fit_mirror(
        table["iref"], table["taila"], table["tailb"], [table[name] for name in OUTPUTS], TAIL_LOW, TAIL_HIGH
    )


def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "binary_steer.osdi"
    result = subprocess.run(
        ["openvaf", str(VERILOG_A), "-o", str(target)], capture_output=True, text=True, timeout=120
    )
    if result.returncode != 0 or not target.is_file():
        raise RecordError(f"openvaf failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return target


def gain_record(path):
    table = read_table(path, ["code", "iref", *OUTPUTS])
    return table["code"], table["iref"], [table[name] for name in OUTPUTS]


def run(folder):
    runs = Runs(folder)
    # the whole macro runs beside the block runs, two simulations at once
    macro = runs.start("macro")
    try:
        ladder, bias = ladder_fit(runs)
        core, tails = core_fit(runs, ladder, bias)
        mirror = mirror_fit(runs, bias, tails)
        parameters = {"tfit": runs.temperature, **ladder, **core, **mirror}

        osdi = compile_model(runs.folder / "model")
        text = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
        model_folder = runs.run("model", {"PARAMETERS": text}, osdi=[osdi])
        own_values = {"PARAMETERS": text, "TEMPERATURES": " ".join(map(str, OWN_TEMPERATURES))}
        own_folder = runs.run("own", own_values, osdi=[osdi], deck="temperature")
    except BaseException:
        macro[1].kill()
        macro[1].wait()
        raise
    macro_folder = runs.finish(*macro)

    transistor = read_table(macro_folder / "gain.dat", ["code", "ladder"])
    check_running(transistor["ladder"], "model bench transistor run")
    difference, code, output = gain_difference_db(
        gain_record(model_folder / "model.dat"), gain_record(macro_folder / "gain.dat")
    )
    own, own_temperature, own_code = worst_point(
        temperature_errors(own_folder / "temperature.dat", OWN_TEMPERATURES, OWN_CODES), OWN_CODES
    )
    (runs.folder / "parameters.txt").write_text(
        "".join(f"{name} = {value:.9g}\n" for name, value in parameters.items())
    )
    return {
        "gain_diff_db": difference,
        "worst_code": code,
        "worst_output": output,
        "own_gain_db": own,
        "own_worst_code": own_code,
        "own_worst_temp_c": own_temperature,
        "step_mv": ladder["step"] * 1e3,
        "n_pair": core["n_pair"],
        "v_offset_mv": core["v_offset"] * 1e3,
        "beta": core["beta"],
    }
