"""tools/rules.py on the small layouts of tests/cases/rules/."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rules"
TIE = re.compile(r"^LU\.b: (pass|FAIL), worst N\+ point ([\d.]+) um .* at \((-?[\d.]+), (-?[\d.]+)\)$", re.M)
WIDE = re.compile(r"^wide-line spacing: (pass|FAIL), worst margin ([-+][\d.]+) um: ([\d.]+) um beside a (\w+) .* at \((-?[\d.]+), (-?[\d.]+)\)", re.M)


def klayout_python():
    """A Python that imports klayout.db: this one, or $PYTHON_EXE. Without one the tests fail."""
    try:
        import klayout.db  # noqa: F401

        return sys.executable
    except ImportError:
        pass
    candidate = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
    if Path(candidate).is_file() and subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True).returncode == 0:
        return candidate
    pytest.fail(f"no Python with the klayout module: python3 lacks it and PYTHON_EXE={candidate} does not run it")


@pytest.fixture(scope="module")
def python():
    executable = klayout_python()
    subprocess.run([executable, str(CASES / "make_rules_cases.py")], check=True, cwd=ROOT)
    return executable


def run(python, path):
    done = subprocess.run([python, str(ROOT / "tools" / "rules.py"), str(path)], capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stdout + done.stderr


def tie(output):
    found = TIE.search(output)
    assert found, output
    return found[1], float(found[2]), (float(found[3]), float(found[4]))


def wide(output):
    found = WIDE.search(output)
    assert found, output
    return found[1], float(found[2]), float(found[3]), found[4], (float(found[5]), float(found[6]))


def test_tie_just_inside_reach(python):
    status, output = run(python, CASES / "tie_inside.gds")
    assert status == 0, output
    assert tie(output)[:2] == ("pass", 19.99)


def test_tie_just_outside_reach(python):
    status, output = run(python, CASES / "tie_outside.gds")
    assert status == 1, output
    assert tie(output)[:2] == ("FAIL", 20.01)


@pytest.mark.parametrize("name, place", [("tie_near_far", 16.0), ("tie_far_near", -15.0)])
def test_tie_worst_island_in_either_order(python, name, place):
    status, output = run(python, CASES / f"{name}.gds")
    assert status == 0, output
    verdict, distance, (x, _) = tie(output)
    assert distance == 15.0
    assert abs(x - place) < 0.01


def test_tie_ring_measured_from_its_inside(python):
    status, output = run(python, CASES / "tie_ring.gds")
    assert status == 0, output
    verdict, distance, place = tie(output)
    assert distance == 11.0
    assert place == (0.0, 0.0)


def test_uncontacted_p_plus_is_no_tie(python):
    status, output = run(python, CASES / "tie_uncontacted.gds")
    assert status == 1, output
    assert tie(output)[:2] == ("FAIL", 25.0)


# at its space the margin is zero and passes; 10 nm under it fails
@pytest.mark.parametrize("name, metal, space, verdict, margin", [
    ("wide_m1_at_space", "Metal1", 0.22, "pass", 0.0),
    ("wide_m2_at_space", "Metal2", 0.24, "pass", 0.0),
    ("wide_m3_plate_at_space", "Metal3", 0.6, "pass", 0.0),
    ("wide_tm2_at_space", "TopMetal2", 5.0, "pass", 0.0),
    ("wide_m1_under", "Metal1", 0.21, "FAIL", -0.01),
    ("wide_m1_under_reversed", "Metal1", 0.21, "FAIL", -0.01),
    ("wide_m2_under", "Metal2", 0.23, "FAIL", -0.01),
    ("wide_m2_under_reversed", "Metal2", 0.23, "FAIL", -0.01),
    ("wide_m3_plate_under", "Metal3", 0.59, "FAIL", -0.01),
    ("wide_tm2_under", "TopMetal2", 4.99, "FAIL", -0.01),
])
def test_wide_line_against_its_space(python, name, metal, space, verdict, margin):
    status, output = run(python, CASES / f"{name}.gds")
    assert status == (0 if verdict == "pass" else 1), output
    assert wide(output)[:4] == (verdict, margin, space, metal)


@pytest.mark.parametrize("name, place", [("tie_near_far", 16.0), ("tie_far_near", -15.0)])
def test_tie_worst_island_in_either_order(python, name, place):
    status, output = run(python, CASES / f"{name}.gds")
    assert status == 0, output
    verdict, distance, (x, _) = tie(output)
    assert distance == 15.0
    assert abs(x - place) < 0.01


def test_tie_ring_measured_from_its_inside(python):
    status, output = run(python, CASES / "tie_ring.gds")
    assert status == 0, output
    verdict, distance, place = tie(output)
    assert distance == 11.0
    assert place == (0.0, 0.0)


def test_uncontacted_p_plus_is_no_tie(python):
    status, output = run(python, CASES / "tie_uncontacted.gds")
    assert status == 1, output
    assert tie(output)[:2] == ("FAIL", 25.0)


@pytest.mark.parametrize("name, metal, space", [
    ("wide_m1_at_space", "Metal1", 0.22),
    ("wide_m2_at_space", "Metal2", 0.24),
    ("wide_m3_plate_at_space", "Metal3", 0.6),
    ("wide_tm2_at_space", "TopMetal2", 5.0),
])
def test_wide_line_at_its_space(python, name, metal, space):
    status, output = run(python, CASES / f"{name}.gds")
    assert status == 0, output
    verdict, margin, gap, found, _ = wide(output)
    assert (verdict, margin, gap, found) == ("pass", 0.0, space, metal)


@pytest.mark.parametrize("name, metal, space", [
    ("wide_m1_under", "Metal1", 0.21),
    ("wide_m1_under_reversed", "Metal1", 0.21),
    ("wide_m2_under", "Metal2", 0.23),
    ("wide_m2_under_reversed", "Metal2", 0.23),
    ("wide_m3_plate_under", "Metal3", 0.59),
    ("wide_tm2_under", "TopMetal2", 4.99),
])
def test_wide_line_10nm_under_its_space(python, name, metal, space):
    status, output = run(python, CASES / f"{name}.gds")
    assert status == 1, output
    verdict, margin, gap, found, _ = wide(output)
    assert (verdict, margin, gap, found) == ("FAIL", -0.01, space, metal)


@pytest.mark.parametrize("name, place", [("wide_gaps_wide_first", 3.625), ("wide_gaps_narrow_first", 0.625)])
def test_wide_line_worst_gap_in_either_order(python, name, place):
    status, output = run(python, CASES / f"{name}.gds")
    assert status == 0, output
    verdict, margin, gap, _, (x, _) = wide(output)
    assert (margin, gap) == (0.01, 0.25)
    assert abs(x - place) < 0.01


@pytest.mark.parametrize("name", ["narrow_m1", "short_run_m1"])
def test_rule_needs_width_and_run(python, name):
    status, output = run(python, CASES / f"{name}.gds")
    assert status == 0, output
    assert "no wide line has a neighbour" in output


@pytest.mark.parametrize("name, says", [
    ("tie_missing_psd", "layer pSD (14/0) is missing"),
    ("missing_metals", "no shapes on any of Metal1"),
    ("garbled", "unreadable layout"),
    ("no_such_case", "no such file"),
])
def test_what_cannot_run_fails(python, name, says):
    status, output = run(python, CASES / f"{name}.gds")
    assert status == 2, output
    assert says in output
