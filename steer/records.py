"""Readers for the text records that the testbenches write."""

import math
from pathlib import Path

import numpy as np


class RecordError(Exception):
    """A record is missing, garbled or shorter than its run."""


def read_table(path, columns, stop=None, scale="time"):
    """Read a whitespace table with a header row of names.

    Lines starting with '#' are comments. Every data row must carry one
    number for every header name. With stop given, the scale column must
    reach it, so that a run cut short is never measured as a finished one.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: record not found")

    header = None
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if header is None:
            header = [name.lower() for name in fields]
            continue
        if len(fields) != len(header):
            raise RecordError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(header)}"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {text!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: non-finite value in {text!r}")
        rows.append(values)

    if header is None:
        raise RecordError(f"{path}: empty record")
    if not rows:
        raise RecordError(f"{path}: header but no data")

    table = np.array(rows)
    named = {name: table[:, index] for index, name in enumerate(header)}
    missing = [name for name in columns if name.lower() not in named]
    if missing:
        raise RecordError(f"{path}: columns missing: {', '.join(missing)}")

    if stop is not None:
        if scale not in named:
            raise RecordError(f"{path}: no {scale} column")
        axis = named[scale]
        if np.any(np.diff(axis) < 0):
            raise RecordError(f"{path}: {scale} goes backwards")
        if axis[-1] < stop * (1 - 1e-6):
            raise RecordError(
                f"{path}: truncated, {scale} ends at {axis[-1]:.6g} before {stop:.6g}"
            )

    return {name.lower(): named[name.lower()] for name in header}


def read_events(path, names):
    """Read 'name = value' lines that a deck writes about its own schedule."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: event list not found")
    events = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, equals, value = text.partition("=")
        if not equals:
            raise RecordError(f"{path}:{number}: expected 'name = value', got {text!r}")
        try:
            events[key.strip()] = float(value)
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {text!r}") from None
    missing = [name for name in names if name not in events]
    if missing:
        raise RecordError(f"{path}: events missing: {', '.join(missing)}")
    return events


def printed_figures(text):
    """Figures of one line that signoff sim prints for a run ("name=value,
    name=value"). A range from several runs ("0.5..0.93") gives its larger
    end; anything else that is not a number is an error."""
    figures = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        try:
            ends = value.split("..")
            if not equals or len(ends) > 2:
                raise ValueError
            figures[name.strip()] = max(float(end) for end in ends)
        except ValueError:
            raise RecordError(f"unparsed figure {item!r}") from None
    return figures
