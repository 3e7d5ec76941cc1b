from pathlib import Path

import pytest

from steer import RecordError
from steer.digital import LATCH_RESETS, latch_resets, missing_complements, read_log, run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_known_counts():
    figures = read_log(CASES / "digital_known" / "digital.log")
    assert figures["failures"] == 2
    assert figures["unknown_outputs"] == 7
    assert figures["checks"] == 120
    assert figures["warnings"] == 2


def test_missing_warning_is_a_failure():
    figures = read_log(CASES / "digital_silent" / "digital.log")
    assert figures["failures"] == 1


@pytest.mark.parametrize("case", ["digital_garbled", "digital_truncated", "digital_miscount"])
def test_bad_log_fails(case):
    with pytest.raises(RecordError):
        read_log(CASES / case / "digital.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(RecordError):
        read_log(tmp_path / "digital.log")


def test_compile_error_fails(tmp_path):
    with pytest.raises(RecordError, match="iverilog exited"):
        run(tmp_path, CASES / "digital_broken", ["broken_tb.sv"], "broken_tb")


def test_latch_resets_of_the_macro():
    assert latch_resets(ROOT / "cells" / "steer_ctrl.spice") == LATCH_RESETS
    assert missing_complements(ROOT / "cells" / "steer_ctrl.spice") == set()


def test_latch_reset_by_the_supply_flags():
    netlist = CASES / "digital_latch" / "reset_by_flags.spice"
    assert latch_resets(netlist) == {"pd", "por", "hok_bar", "bg_bar", "iok_bar"}
    assert missing_complements(netlist) == set()


def test_latch_reset_by_a_flag_that_is_not_the_complement_is_seen():
    # bg_bar there is the complement of hok, so bias-good falling leaves the latch set
    assert missing_complements(CASES / "digital_latch" / "reset_by_wrong_flag.spice") == {"bg"}


def test_latch_reset_by_pd_and_por():
    netlist = CASES / "digital_latch" / "reset_by_pd_por.spice"
    assert latch_resets(netlist) == {"pd", "por"}
    assert latch_resets(netlist) != LATCH_RESETS
    assert missing_complements(netlist) == {"hok", "bg", "iok"}


def test_latch_reset_by_code_is_seen():
    resets = latch_resets(CASES / "digital_latch" / "reset_by_code.spice")
    assert resets == {"pd", "por", "code_step"}


@pytest.mark.parametrize("name", ["other_cell.spice", "missing.spice"])
def test_latch_without_netlist_fails(name):
    with pytest.raises(RecordError):
        latch_resets(CASES / "digital_latch" / name)
    with pytest.raises(RecordError):
        missing_complements(CASES / "digital_latch" / name)
