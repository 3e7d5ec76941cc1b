"""tools/rules.py on the small layouts of tests/cases/rules/."""

import re
import subprocess

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "rules"
TIE = re.compile(r"^LU\.b: (pass|FAIL), worst N\+ point ([\d.]+) um .* at \((-?[\d.]+), (-?[\d.]+)\)$", re.M)
WIDE = re.compile(r"^wide-line spacing: (pass|FAIL), worst margin ([-+][\d.]+) um: ([\d.]+) um beside a (\w+) .* at \((-?[\d.]+), (-?[\d.]+)\)", re.M)


@pytest.fixture(scope="module")
def python(klayout_python):
    subprocess.run([klayout_python, str(CASES / "make_rules_cases.py")], check=True, cwd=ROOT)
    return klayout_python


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


# every rule that the specification names, on every metal, with its space
RULES = [(f"metal{n}_line", f"Metal{n}", 0.22 if n == 1 else 0.24) for n in range(1, 6)]
RULES += [(f"metal{n}_plate", f"Metal{n}", 0.6) for n in range(1, 6)] + [("topmetal2_plate", "TopMetal2", 5.0)]


# a line exactly as wide as the rule's width, or running exactly its run, is not held to it
@pytest.mark.parametrize("stem, metal, space", RULES)
@pytest.mark.parametrize("threshold", ["width", "run"])
def test_rule_does_not_apply_at_its_threshold(python, stem, metal, space, threshold):
    status, output = run(python, CASES / f"{stem}_{threshold}_at.gds")
    assert status == 0, output
    assert "FAIL" not in output


@pytest.mark.parametrize("stem, metal, space", RULES)
@pytest.mark.parametrize("threshold", ["width", "run"])
def test_rule_applies_10nm_over_its_threshold(python, stem, metal, space, threshold):
    status, output = run(python, CASES / f"{stem}_{threshold}_over.gds")
    assert status == 1, output
    verdict, margin, gap, found, _ = wide(output)
    assert (verdict, margin, found) == ("FAIL", -0.01, metal)
    assert gap == pytest.approx(space - 0.01)


# N+ inside NWell or under the nSD block is no N+, and a tie inside NWell ties nothing
@pytest.mark.parametrize("name, verdict, distance", [
    ("tie_nwell_n_plus", "pass", 5.0),
    ("tie_nsd_block", "pass", 5.0),
    ("tie_nwell_p_plus", "FAIL", 25.0),
])
def test_tie_wells_and_blocks(python, name, verdict, distance):
    status, output = run(python, CASES / f"{name}.gds")
    assert status == (0 if verdict == "pass" else 1), output
    assert tie(output)[:2] == (verdict, distance)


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
