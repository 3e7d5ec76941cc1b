"""IOUT[0] sigma over mean at every code of the spread bench, from the post
logs of its mismatch samples. signoff prints the ratio only for the codes
that have a row."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from .records import RecordError

FIGURE = re.compile(r"^iout(\d+)_ua = (\S+)$")


def sample_currents(folder):
    """Output 0 current in uA by code, from one sample's post log."""
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise RecordError(f"{log}: not found, the sample did not run")
    currents = {}
    for number, line in enumerate(log.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = FIGURE.match(text)
        if not match:
            raise RecordError(f"{log}:{number}: unparsed line {text!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise RecordError(f"{log}:{number}: not a number in {text!r}") from None
        code = int(match[1])
        if code in currents:
            raise RecordError(f"{log}:{number}: code {code} printed twice")
        currents[code] = value
    if not currents:
        raise RecordError(f"{log}: no figures")
    return currents


def sigma_over_mean(folders, samples):
    """Sample sigma over mean of each code's current, in percent."""
    folders = sorted(Path(folder) for folder in folders)
    if len(folders) != samples:
        raise RecordError(f"expected {samples} sample folders, found {len(folders)}")
    if samples < 2:
        raise RecordError("a sigma needs two samples or more")
    runs = [sample_currents(folder) for folder in folders]
    codes = sorted(runs[0])
    for folder, run in zip(folders, runs):
        if sorted(run) != codes:
            raise RecordError(f"{folder}: codes {sorted(run)} where the first sample has {codes}")
    ratios = {}
    for code in codes:
        values = np.array([run[code] for run in runs])
        if values.mean() <= 0:
            raise RecordError(f"code {code}: mean current not positive")
        ratios[code] = float(100 * values.std(ddof=1) / values.mean())
    return ratios


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m steer.spread_sigma")
    parser.add_argument("folder", help="the spread bench's run folder, holding tt_sample_*")
    parser.add_argument("--samples", type=int, required=True)
    arguments = parser.parse_args(argv)

    try:
        folders = Path(arguments.folder).glob("tt_sample_*")
        ratios = sigma_over_mean(folders, arguments.samples)
    except RecordError as error:
        print(f"error: spread sigma: {error}", file=sys.stderr)
        return 1

    for code, ratio in ratios.items():
        print(f"code{code}_sigma_pct = {ratio:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
