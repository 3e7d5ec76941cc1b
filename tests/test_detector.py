import shutil
from pathlib import Path

import numpy as np
import pytest

from steer import RecordError
from steer.detector import CELL, crossings, instance, measure, ports, ratio_trip, window_trips

CASES = Path(__file__).resolve().parent / "cases"
VDD = 3.3
RATIO = {0: 0.951, 16: 0.949, 31: 0.500}
WINDOW = {0: (-23.3, 22.9), 16: (-23.0, 23.2), 31: (-22.8, 23.4)}


# sweep records

@pytest.mark.parametrize("case", ["detector_sweeps", "detector_reversed"])
def test_trips_known_answer_in_both_sweep_orders(case):
    figures = measure(CASES / case, VDD)
    for code in RATIO:
        assert figures[f"code{code}_ratio"] == pytest.approx(RATIO[code], abs=1e-5)
        assert figures[f"code{code}_window_low_mv"] == pytest.approx(WINDOW[code][0], abs=1e-3)
        assert figures[f"code{code}_window_high_mv"] == pytest.approx(WINDOW[code][1], abs=1e-3)


def test_garbled_sweep_fails():
    with pytest.raises(RecordError, match="not a number"):
        measure(CASES / "detector_garbled", VDD)


def test_missing_sweep_fails(tmp_path):
    for path in (CASES / "detector_sweeps").iterdir():
        shutil.copy(path, tmp_path)
    (tmp_path / "window_31.dat").unlink()
    with pytest.raises(RecordError, match="window_31.dat: record not found"):
        measure(tmp_path, VDD)


def test_ratio_trip_rejects_a_falling_or_missing_edge():
    ratio = np.linspace(0.3, 1.1, 81)
    rising = np.where(ratio > 0.95, VDD, 0.0)
    assert ratio_trip(ratio, rising, VDD) == pytest.approx(0.955, abs=1e-9)
    with pytest.raises(RecordError, match="falls"):
        ratio_trip(ratio, VDD - rising, VDD)
    with pytest.raises(RecordError, match="0 times"):
        ratio_trip(ratio, np.full(81, VDD), VDD)


def test_window_needs_both_edges():
    error = np.linspace(-0.035, 0.035, 71)
    inside = np.where(np.abs(error) < 0.023, VDD, 0.0)
    assert window_trips(error, inside, VDD) == pytest.approx((-0.0225, 0.0225), abs=1e-9)
    with pytest.raises(RecordError, match="rise and then fall"):
        window_trips(error, np.where(error > -0.023, VDD, 0.0), VDD)
    with pytest.raises(RecordError, match="rise and then fall"):
        window_trips(error, VDD - inside, VDD)


def test_crossings_refuse_unequal_columns():
    with pytest.raises(RecordError, match="finite"):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


# the cell as it stands

def test_ports_follow_continuation_lines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt other a b\n.ends\n.subckt {CELL} VDD VSS pd\n+ la lb rok\nx1 a b c\n.ends\n")
    assert ports(netlist) == ["VDD", "VSS", "pd", "la", "lb", "rok"]
    assert instance(ports(netlist)) == f"xready vdd 0 pd la lb rok {CELL}"


def test_ports_of_the_committed_cell():
    names = ports(Path(__file__).resolve().parent.parent / "cells" / f"{CELL}.spice")
    assert instance(names).startswith("xready vdd 0 ")


def test_unknown_port_stops_the_bench(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt {CELL} VDD VSS cut la\n.ends\n")
    with pytest.raises(RecordError, match="port cut has no bench connection"):
        instance(ports(netlist))
    with pytest.raises(RecordError, match="no subcircuit"):
        ports(netlist, "steer_missing")
