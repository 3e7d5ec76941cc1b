"""Measurements on the binary-steer testbench records."""

from .records import RecordError, read_events, read_table
from .measure import (
    branch_deviation_pct,
    compliance_shift_pct,
    crossing_time,
    gain_error_db,
    ideal_gain,
    mean_over,
    overshoot_pct,
    phase_margin_deg,
    settle_time,
)

__all__ = [
    "RecordError",
    "read_events",
    "read_table",
    "branch_deviation_pct",
    "compliance_shift_pct",
    "crossing_time",
    "gain_error_db",
    "ideal_gain",
    "mean_over",
    "overshoot_pct",
    "phase_margin_deg",
    "settle_time",
]
