"""tools/matching.py on the small layouts of tests/cases/matching/."""

import os
import re
import subprocess

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "matching"
FIGURE = re.compile(r"^(\w+) = (-?[\d.]+)$", re.M)


def run(python, name, *options):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    done = subprocess.run([python, str(ROOT / "tools" / "matching.py"), str(CASES / f"{name}.gds"), *options],
                          capture_output=True, text=True, cwd=ROOT, env=environment)
    return done.returncode, done.stdout + done.stderr


def figures(output):
    found = {name: float(value) for name, value in FIGURE.findall(output)}
    assert "centroid_um" in found and "via_difference" in found, output
    return found


@pytest.fixture(scope="module", autouse=True)
def layouts(klayout_python):
    """The small layouts are written by their generator before the tests, as
    the rule cases are, because the project commits no GDS."""
    subprocess.run([klayout_python, str(CASES / "make_matching_cases.py"), str(CASES)], check=True)


def test_netlists_equal_their_generator(klayout_python, tmp_path):
    subprocess.run([klayout_python, str(CASES / "make_matching_cases.py"), str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir() if path.suffix == ".spice")
    committed = sorted(path.name for path in CASES.iterdir() if path.suffix == ".spice")
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name
    assert sorted(path.name for path in tmp_path.iterdir() if path.suffix == ".gds")


def test_equal_halves(klayout_python):
    status, output = run(klayout_python, "equal")
    assert status == 0, output
    found = figures(output)
    assert found["centroid_um"] == 0 and found["via_difference"] == 0
    assert "loads: la 2 at (5.130, 33.500) with 2 series cuts, lb 2 at (5.130, 33.500) with 2 series cuts" in output


# pair A's larger offset first, then the input pair's; the sign follows the side that moved
@pytest.mark.parametrize("name, group, offset, worst", [
    ("offset_ref_right", "pair_a", 0.3, 0.3),
    ("offset_tap_right", "pair_a", -0.1, 0.5),
    ("offset_tap_right", "input", 0.5, 0.5),
    ("offset_ref_right", "input", -0.1, 0.3),
])
def test_offset_in_x(klayout_python, name, group, offset, worst):
    status, output = run(klayout_python, name)
    assert status == 0, output
    found = figures(output)
    assert found[f"{group}_dx_um"] == offset
    assert found[f"{group}_dy_um"] == 0
    assert found["centroid_um"] == worst


def test_offset_in_y_of_the_loads(klayout_python):
    found = figures(run(klayout_python, "offset_loads")[1])
    assert (found["loads_dx_um"], found["loads_dy_um"], found["centroid_um"]) == (0, 0.2, 0.2)


def test_offset_is_the_distance_between_centroids(klayout_python):
    found = figures(run(klayout_python, "offset_diagonal")[1])
    assert (found["pair_b_dx_um"], found["pair_b_dy_um"]) == (0.3, 0.4)
    assert (found["pairs_dx_um"], found["pairs_dy_um"]) == (-0.15, -0.2)
    assert found["centroid_um"] == 0.5


# two bridges in la's join against one gate up on lb's side, then one bridge in lb's join against two gates up
@pytest.mark.parametrize("name, loads, input_pair", [("vias_la_join", 4, -2), ("vias_lb_gate", -2, -4)])
def test_series_cuts_worst_group_either_way(klayout_python, name, loads, input_pair):
    status, output = run(klayout_python, name)
    assert status == 0, output
    found = figures(output)
    assert (found["loads_via_difference"], found["input_via_difference"]) == (loads, input_pair)
    assert found["pair_a_via_difference"] == 0
    assert found["via_difference"] == 4
    assert found["centroid_um"] == 0


def test_halves_agree_with_the_netlist(klayout_python):
    status, output = run(klayout_python, "equal", "--netlist", str(CASES / "equal.spice"))
    assert status == 0, output
    assert figures(output)["centroid_um"] == 0


@pytest.mark.parametrize("netlist, says", [
    ("equal_short.spice", "pair_a ref has 2 devices in the layout and 1 in"),
    ("no_such.spice", "no such netlist"),
])
def test_halves_that_differ_from_the_netlist_fail(klayout_python, netlist, says):
    status, output = run(klayout_python, "equal", "--netlist", str(CASES / netlist))
    assert status == 2, output
    assert says in output


@pytest.mark.parametrize("name, says", [
    ("missing_half", "group pair_b has no tap half"),
    ("open_chain", "the lb load chain cannot be traced"),
    ("missing_cell", "no cell steer_core"),
    ("missing_via1", "layer Via1 is missing"),
    ("garbled", "unreadable layout"),
    ("no_such_case", "no such file"),
])
def test_what_cannot_be_measured_fails(klayout_python, name, says):
    status, output = run(klayout_python, name)
    assert status == 2, output
    assert says in output
    assert "centroid_um" not in output
