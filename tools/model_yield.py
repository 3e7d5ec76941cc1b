"""Draws 500 fixed-seed mismatch samples of the Verilog-A model at one corner,
outside CI, and writes runs/model_yield_CORNER.txt with the yield of each
binding row that the model carries. The sigmas come from the transistor
branch and spread runs, the wake-up time constants from the transistor wake
runs, and the READY detector's replica ratio and window trips from mismatch
runs of the detector alone. Usage: python3 tools/model_yield.py [CORNER] [--reuse]

With --reuse, a transistor or model bench run whose folder under
build/model_yield/ holds a finished run is read again rather than rerun; the
record names the commit at which each run was made."""

import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from steer import model_bench  # noqa: E402
from steer.measure import branch_deviation_pct, gain_error_db  # noqa: E402
from steer.model_sweeps import (  # noqa: E402
    DETECTOR_FIGURES,
    branch_sigma,
    detector_statistics,
    draw_detector,
    draw_samples,
    fit_wake,
    mismatch_sigmas,
    read_wake_figures,
    spread,
    wake_samples,
    worst_per_sample,
    yield_fraction,
)
from steer.records import RecordError, read_table  # noqa: E402

CONFIG = "signoff/binary_steer.toml"
LIMITS = Path("signoff/binary_steer.limits.toml")
OUT = Path("build/model_yield")
WAKE_CODES = Path("runs/wake_codes.txt")
SAMPLES = 500
SEED = 1
BRANCH_SAMPLES = 100
DETECTOR_SAMPLES = 100
READY_CODES = [0, 16, 31]
SPREAD_SAMPLES = 20
LOW_CODE = 4
CENTRE_CODE = 16
SPREAD_CODES = [0, 4, 16, 28, 31]
GAIN_CODES = list(range(4, 29))
WAKE_RUN_CODES = [0, 16, 18, 31]
PD_FALL = 1.0005e-6
SETTLE_BAND = 0.01
ORDER_BAND = 0.05
# a probe instance with this offset gives the model's output change per volt
PROBE_VOS = 1e-3
OUTPUTS = [f"iout{output}" for output in range(4)]
PRINTED = re.compile(r"^(\w+) = (\S+)$")
NEVER = 1.0


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True).stdout.strip()


def rows():
    limits = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    project = {row["name"]: row for row in tomllib.loads(Path(CONFIG).read_text())["spec"]}
    return limits, project


def signoff(name, arguments, reuse, commit):
    """One signoff sim into its own folder, or the finished one there with
    --reuse. Returns the folder, its printed lines and the commit it ran at."""
    folder = OUT / name
    made = folder / "made.txt"
    if reuse and made.is_file():
        text = made.read_text().splitlines()
        return folder, text[1:], text[0].removeprefix("commit ")
    command = ["signoff", "sim", CONFIG, *arguments, "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise RecordError(f"{' '.join(command)} ended with exit {result.returncode}: {result.stderr.strip()[-300:]}")
    made.write_text(f"commit {commit}\n{result.stdout}")
    return folder, result.stdout.splitlines(), commit


def sample_tables(folder, bench, record, count, columns):
    folders = sorted((folder / "spec" / bench).glob("tt_sample_*"))
    if len(folders) != count:
        raise RecordError(f"{folder}: {len(folders)} {bench} samples where {count} are expected")
    return [read_table(sample / record, columns, scale="code") for sample in folders]


def sample_figures(folder, bench, count):
    """Figures that a command bench printed in each sample's folder."""
    folders = sorted((folder / "spec" / bench).glob("tt_sample_*"))
    if len(folders) != count:
        raise RecordError(f"{folder}: {len(folders)} {bench} samples where {count} are expected")
    samples = []
    for sample in folders:
        log = sample / "command.log"
        if not log.is_file():
            raise RecordError(f"{log}: not found")
        samples.append({match[1]: float(match[2]) for match in map(PRINTED.match, log.read_text().splitlines()) if match})
    return samples


def instance_lines(entries):
    """Netlist of one model instance per entry (code expression, instance
    parameters), each with its own reference, code pins and loads."""
    lines = []
    for index, (code, parameters) in enumerate(entries):
        values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
        pins = " ".join(f"c{bit}_{index}" for bit in (4, 3, 2, 1, 0))
        outputs = " ".join(f"out{output}_{index}" for output in (3, 2, 1, 0))
        lines += [
            f"xreference_{index} reference_{index} bench_reference",
            f"vmref_{index} reference_{index} iref_{index} 0",
            f"xcode_{index} {pins} bench_code code={code} supply={{vdd}}",
            f"ndut_{index} vdd 0 iref_{index} pd_pin {pins} {outputs} ready_{index} steer_model {values}",
            f"cready_{index} ready_{index} 0 50f",
        ]
        for output in range(4):
            lines += [
                f"vm{output}_{index} load{output}_{index} out{output}_{index} 0",
                f"xload{output}_{index} load{output}_{index} vload bench_load",
            ]
    return "\n".join(lines)


def operating_points(runs, name, entries, codes, values, osdi):
    echoes = []
    for index in range(len(entries)):
        currents = " ".join(f"$&vm{output}_{index}#branch" for output in range(4))
        echoes.append(f'  echo "$step {index} $&vmref_{index}#branch {currents}" >> samples.dat')
    values = {**values, "INSTANCES": instance_lines(entries), "CODES": " ".join(map(str, codes)), "ECHOES": "\n".join(echoes)}
    folder = runs.run(name, values, osdi=[osdi], deck="samples_op")
    table = read_table(folder / "samples.dat", ["code", "sample", "iref", *OUTPUTS], scale="code")
    if table["code"].size != len(entries) * len(codes):
        raise RecordError(f"{name}: {table['code'].size} operating points where {len(entries) * len(codes)} are expected")
    return table


def wake_run(runs, name, entries, half, values, osdi):
    lines = []
    for index, (code, _) in enumerate(entries):
        # a READY that never rises is written as 1 s, because a failed measure stops the run
        lines += [
            f"meas tran top_{index} max v(ready_{index}) from=1u to=41u",
            f"if top_{index} > {half:.6g}",
            f"  meas tran ready_{index} when v(ready_{index})={half:.6g} rise=1",
            "else",
            f"  let ready_{index} = {NEVER:g}",
            "end",
        ]
        for output in range(4):
            current = f"i(vm{output}_{index})"
            lines += [
                f"meas tran final{output}_{index} find {current} at=41u",
                f"let level = {1 - SETTLE_BAND:g} * final{output}_{index}",
                f"meas tran settle{output}_{index} when {current}=$&level cross=last",
                f"let level = {1 - ORDER_BAND:g} * final{output}_{index}",
                f"meas tran band{output}_{index} when {current}=$&level cross=last",
                f"meas tran peak{output}_{index} max {current} from=1u to=41u",
                f"let ratio{output}_{index} = peak{output}_{index} / final{output}_{index}",
            ]
        settles = " ".join(f"$&settle{output}_{index}" for output in range(4))
        bands = " ".join(f"$&band{output}_{index}" for output in range(4))
        peaks = " ".join(f"$&ratio{output}_{index}" for output in range(4))
        lines.append(f'echo "{index} {code} $&ready_{index} {settles} {bands} {peaks}" >> wake.dat')
    values = {**values, "INSTANCES": instance_lines(entries), "MEASURES": "\n".join(lines)}
    folder = runs.run(name, values, osdi=[osdi], deck="samples_wake")
    columns = ["sample", "code", "ready", *[f"{kind}{k}" for kind in ("settle", "band", "peak") for k in range(4)]]
    table = read_table(folder / "wake.dat", columns, scale="sample")
    if table["sample"].size != len(entries):
        raise RecordError(f"{name}: {table['sample'].size} wake records where {len(entries)} are expected")
    # every output rises from below; one that overshoots the band has no settle time here
    settle, band, ready, overshoot = wake_samples(
        [table[f"settle{k}"] for k in range(4)],
        [table[f"band{k}"] for k in range(4)],
        table["ready"],
        [table[f"peak{k}"] for k in range(4)],
        SETTLE_BAND,
    )
    return table["code"], settle - PD_FALL, band - PD_FALL, ready - PD_FALL, overshoot


def model_environment(bench_folder):
    parameters = {}
    for line in (bench_folder / "parameters.txt").read_text().splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            raise RecordError(f"{bench_folder}/parameters.txt: unparsed line {line!r}")
        parameters[name.strip()] = float(value)
    header = (bench_folder / "header.spice").resolve()
    match = re.search(r"^\.param vdd=(\S+)", header.read_text(), re.M)
    if not match:
        raise RecordError(f"{header}: no supply parameter")
    os.environ["SIGNOFF_HEADER"] = str(header)
    os.environ["SIGNOFF_NETLIST"] = str((bench_folder / "cells.spice").resolve())
    os.environ["SIGNOFF_TEMP"] = f"{parameters['tfit']:g}"
    return parameters, float(match[1]), (bench_folder / "model" / "binary_steer.osdi").resolve()


def by_code(table, code):
    chosen = table["code"] == code
    order = np.argsort(table["sample"][chosen])
    return {name: table[name][chosen][order] for name in ("iref", *OUTPUTS)}


def main(corner, reuse):
    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "cells", "benches", "steer", "models", "tools")
    state = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    limits, project = rows()
    start = time.monotonic()
    lines = [
        f"# generated by tools/model_yield.py (make model-yield) at {state}; corner {corner}",
        f"# {SAMPLES} mismatch samples of the Verilog-A model, numpy default_rng seed {SEED}; model fitted by the model bench,",
        "# steer_core extracted; transistor mismatch runs are at tt, as signoff runs every sample",
        "",
    ]

    # transistor runs
    branch_folder, _, branch_commit = signoff(
        "branch", ["branch", "--samples", str(BRANCH_SAMPLES), "-j", "2"], reuse, commit
    )
    spread_folder, _, spread_commit = signoff(
        "spread", ["spread", "--samples", str(SPREAD_SAMPLES), "-j", "2"], reuse, commit
    )
    wake_codes = ",".join(map(str, WAKE_RUN_CODES))
    _, wake_printed, wake_commit = signoff(
        f"wake_{corner}", ["wake", "--corner", corner, "--at", f"code={wake_codes}", "-j", "2"], reuse, commit
    )
    bench_folder, _, bench_commit = signoff(f"model_{corner}", ["model", "--corner", corner, "-j", "1"], reuse, commit)
    detector_folder, _, detector_commit = signoff(
        "detector", ["detector", "--samples", str(DETECTOR_SAMPLES), "-j", "2"], reuse, commit
    )

    branch_tables = sample_tables(branch_folder, "branch", "branch.dat", BRANCH_SAMPLES, ["ladder", *OUTPUTS])
    branch_currents = np.array([[table[name][-1] for name in OUTPUTS] for table in branch_tables])
    per_output = branch_sigma(branch_currents)
    branch_row = np.std([branch_deviation_pct(row) for row in branch_currents], ddof=1)
    spread_tables = sample_tables(spread_folder, "spread", "spread.dat", SPREAD_SAMPLES, ["code", "iout0"])
    transistor_spread = {}
    for code in SPREAD_CODES:
        values = [table["iout0"][table["code"] == code] for table in spread_tables]
        if any(value.size != 1 for value in values):
            raise RecordError(f"spread: code {code} missing from a sample")
        transistor_spread[code] = spread(np.concatenate(values))

    wake = read_wake_figures(WAKE_CODES.read_text().splitlines(), corner)
    wake.update(read_wake_figures(wake_printed, corner))
    missing = [code for code in WAKE_RUN_CODES if code not in wake]
    if missing:
        raise RecordError(f"wake run at {corner} printed no figures for codes {missing}")
    wake_fit = fit_wake(sorted(wake), [wake[code][0] for code in sorted(wake)], [wake[code][1] for code in sorted(wake)])

    # model: offset sensitivity, then the samples
    parameters, vdd, osdi = model_environment(bench_folder / "spec" / "model" / corner)
    parameters.update({name: wake_fit[name] for name in ("tau_bias", "tau_loop", "tau_low", "ready_level")})
    values = {"PARAMETERS": " ".join(f"{name}={value:.9g}" for name, value in parameters.items())}
    runs = model_bench.Runs(OUT / f"samples_{corner}")
    probe = operating_points(runs, "sensitivity", [("{code}", {}), ("{code}", {"vos": PROBE_VOS})], SPREAD_CODES, values, osdi)
    sensitivity = {}
    for code in SPREAD_CODES:
        point = by_code(probe, code)
        sensitivity[code] = (1 - point["iout0"][1] / point["iout0"][0]) / PROBE_VOS
    common, vos = mismatch_sigmas(
        transistor_spread[LOW_CODE], transistor_spread[CENTRE_CODE], per_output, sensitivity[LOW_CODE], sensitivity[CENTRE_CODE]
    )

    draws = draw_samples(SAMPLES, SEED, common, per_output, vos)
    detector = detector_statistics(sample_figures(detector_folder, "detector", DETECTOR_SAMPLES), READY_CODES)
    detector_draws = draw_detector(SAMPLES, SEED, detector)
    table = operating_points(runs, "yield_gain", [("{code}", draw) for draw in draws], [0, *GAIN_CODES, 31], values, osdi)
    code_check, model_settle, _, model_ready, _ = wake_run(
        runs, "wake_codes", [(code, {}) for code in sorted(wake)], 0.5 * vdd, values, osdi
    )
    ready_runs = {}
    for code in READY_CODES:
        model, instances = detector_draws[code]
        code_values = {"PARAMETERS": values["PARAMETERS"] + " " + " ".join(f"{name}={value:.9g}" for name, value in model.items())}
        entries = [(code, {**draw, **instance}) for draw, instance in zip(draws, instances)]
        ready_runs[code] = wake_run(runs, f"yield_wake_{code}", entries, 0.5 * vdd, code_values, osdi)[1:]
    settle, _, _, overshoot = ready_runs[CENTRE_CODE]

    # judging
    errors = []
    for code in GAIN_CODES:
        point = by_code(table, code)
        errors.append([
            gain_error_db([code], point["iref"][sample : sample + 1], [point[name][sample : sample + 1] for name in OUTPUTS])[0]
            for sample in range(SAMPLES)
        ])
    worst_gain = worst_per_sample(errors)
    centre = by_code(table, CENTRE_CODE)
    currents = np.array([centre[name] for name in OUTPUTS]).T
    die_sigma = currents.std(axis=1, ddof=1) / currents.mean(axis=1)
    model_branch_row = np.std([branch_deviation_pct(row) for row in currents], ddof=1)
    model_spread = {code: spread(by_code(table, code)["iout0"]) for code in SPREAD_CODES}

    gain_limit = limits["gain_error"]["max"]
    branch_limit = limits["branch_sigma"]["max"] / 100
    settle_limit = limits["wake_settle"]["max"] * 1e-6
    ready_limit = limits["ready_time"]["max"] * 1e-6
    settle_pass = (settle <= settle_limit) & ~overshoot
    yields = [
        (f"gain_error, worst output within {gain_limit:g} dB of G over codes 4 to 28", worst_gain <= gain_limit,
         f"worst sample {worst_gain.max():.4f} dB"),
        (f"branch_sigma, per die: sigma/mean of its four outputs at code 16 at most {100 * branch_limit:g}%",
         die_sigma <= branch_limit, f"median die {100 * np.median(die_sigma):.3f}%, worst {100 * die_sigma.max():.3f}%"),
        (f"wake_settle, every output within 1% by {1e6 * settle_limit:g} us at code 16", settle_pass,
         f"latest {1e6 * settle.max():.3f} us"),
    ]
    for code in READY_CODES:
        _, band, code_ready, _ = ready_runs[code]
        never = int(np.sum(code_ready >= NEVER - PD_FALL))
        latest = f"READY never rose on {never} samples" if never else f"latest {1e6 * code_ready.max():.3f} us"
        yields += [
            (f"ready_time, READY before {1e6 * ready_limit:g} us at code {code}", code_ready <= ready_limit, latest),
            (f"ready_order, READY after every output is within 5% at code {code}", code_ready >= band,
             f"least margin {1e6 * (code_ready - band).min():.3f} us"),
        ]

    elapsed = time.monotonic() - start
    lines += [
        "transistor runs (folders under build/model_yield/)",
        f"  branch: {BRANCH_SAMPLES} samples at code 16, commit {branch_commit}; branch row figure {branch_row:.4f}%",
        f"  spread: {SPREAD_SAMPLES} samples, commit {spread_commit}",
        f"  wake at {corner}, codes {wake_codes}: commit {wake_commit}; codes 4, 7, 8, 12 and 24 from {WAKE_CODES}",
        f"  model bench at {corner}: commit {bench_commit}",
        f"  READY detector alone: {DETECTOR_SAMPLES} samples at codes {', '.join(map(str, READY_CODES))}, commit {detector_commit}",
        "",
        "mismatch of each sample",
        f"  per output: sigma {100 * per_output:.4f}%, pooled over the four outputs' deviations from their die mean",
        "  (square sum divided by three per die, because the die mean takes one output's worth)",
        f"  common to the four outputs: sigma {100 * common:.4f}%, drawn once a die and added to mismatch0 to 3",
        f"  vos: sigma {1e3 * vos:.4f} mV",
        f"  common and vos solve spread^2 = common^2 + per_output^2 + (sensitivity vos)^2 at codes {LOW_CODE} and {CENTRE_CODE},",
        "  the sensitivity being the model's own IOUT[0] change per volt of vos, from a probe instance with vos = 1 mV",
        "",
        "code  sensitivity (1/V)  transistor spread  model spread  row",
    ]
    for code in SPREAD_CODES:
        row = next((row for row in project.values() if row.get("figure") == f"spread.iout{code}_ua"), None)
        verdict = "no row"
        if row is not None:
            met = model_spread[code] <= row["max"]
            verdict = f"{'met' if met else 'MISSED'} {row['name']} (at most {100 * row['max']:g}%)"
        fitted = " (fitted)" if code in (LOW_CODE, CENTRE_CODE) else ""
        lines.append(
            f"{code:4d}  {sensitivity[code]:17.4f}  {100 * transistor_spread[code]:16.3f}%  "
            f"{100 * model_spread[code]:11.3f}%  {verdict}{fitted}"
        )
    lines += [
        "",
        "wake-up fit (settle and READY after PD falls, the later of warm and cold wake on transistors)",
        f"  tau_bias {1e6 * wake_fit['tau_bias']:.4f} us, tau_loop {1e6 * wake_fit['tau_loop']:.4f} us, "
        f"tau_low {1e6 * wake_fit['tau_low']:.4f} us, ready_level {wake_fit['ready_level']:.6f}, "
        f"rms error {1e6 * wake_fit['rms_error']:.3f} us",
        "  the model's settle time rises smoothly as the code falls, so it cannot follow the step in READY time",
        "  between codes 7 and 8, where the macro's settle timer runs three times longer below code 8",
        "",
        "code  settle transistor  settle model  READY transistor  READY model  (us)",
    ]
    for code, model_settle_time, model_ready_time in zip(code_check, model_settle, model_ready):
        measured = wake[int(code)]
        lines.append(
            f"{int(code):4d}  {1e6 * measured[0]:17.3f}  {1e6 * model_settle_time:12.3f}  "
            f"{1e6 * measured[1]:16.3f}  {1e6 * model_ready_time:11.3f}"
        )
    lines += [
        "",
        "READY detector of each sample (detector alone, copy current and load drop of each code)",
        "code  replica ratio mean  sigma   window low (mV)  sigma  window high (mV)  sigma",
    ]
    for code in READY_CODES:
        (ratio, ratio_sigma), (low, low_sigma), (high, high_sigma) = (detector[code][name] for name in DETECTOR_FIGURES)
        lines.append(
            f"{code:4d}  {ratio:18.5f}  {ratio_sigma:6.5f}  {low:15.3f}  {low_sigma:5.3f}  {high:15.3f}  {high_sigma:5.3f}"
        )
    lines += [
        "  each die draws three normals, kept at every code and scaled by that code's sigmas",
        "",
        f"yield over {SAMPLES} samples",
    ]
    failed = 0
    for about, passed, detail in yields:
        fraction = yield_fraction(passed)
        failed += fraction < 1
        lines.append(f"  {100 * fraction:6.1f}%  {about}; {detail}")
    lines += [
        f"  branch_sigma as the row judges it, sigma over the samples of the first output's scaled deviation: "
        f"{model_branch_row:.4f}% ({'met' if model_branch_row <= 100 * branch_limit else 'MISSED'}, at most {100 * branch_limit:g}%)",
        "",
        f"run time {elapsed:.0f} s",
    ]
    record = Path(f"runs/model_yield_{corner}.txt")
    record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    reuse = "--reuse" in arguments
    corners = [argument for argument in arguments if argument != "--reuse"]
    corner = corners[0] if corners else "tt"
    try:
        sys.exit(main(corner, reuse))
    except RecordError as error:
        Path(f"runs/model_yield_{corner}.txt").write_text(
            f"# generated by tools/model_yield.py (make model-yield) at commit {git('rev-parse', '--short', 'HEAD')}; "
            f"corner {corner}\nFAIL: {error}\n"
        )
        print(f"FAIL: {error}", file=sys.stderr)
        sys.exit(1)
