"""Figures that signoff sim prints, and the spread of the mismatch samples."""

import shutil
from pathlib import Path

import pytest

from steer import RecordError
from steer.records import printed_figures
from steer.spread_sigma import main, sigma_over_mean

CASES = Path(__file__).resolve().parent / "cases"


# printed figures

def test_printed_figures_take_the_last_of_a_range():
    figures = printed_figures("ready_margin_us=1.25, vce_max_v=0.5..0.93")
    assert figures == {"ready_margin_us": 1.25, "vce_max_v": 0.93}


def test_garbled_printed_figures_fail():
    with pytest.raises(RecordError, match="unparsed figure"):
        printed_figures("pm_deg=88.2, crossover_mhz")
    with pytest.raises(RecordError, match="unparsed figure"):
        printed_figures("pm_deg=eighty")


# spread of the samples

def sample_folders(folder):
    return list(folder.glob("tt_sample_*"))


def test_sigma_over_mean_known_answer():
    ratios = sigma_over_mean(sample_folders(CASES / "spread_samples"), 4)
    # sample sigma (n - 1): 0.01291 of 0.315 uA, 0.08165 of 5.0 uA, 2.582 of 67 uA
    assert ratios == {
        0: pytest.approx(4.098, abs=1e-3),
        16: pytest.approx(1.633, abs=1e-3),
        31: pytest.approx(3.854, abs=1e-3),
    }


def test_sigma_over_mean_prints_every_code(capsys):
    assert main([str(CASES / "spread_samples"), "--samples", "4"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["code0_sigma_pct = 4.098", "code16_sigma_pct = 1.633", "code31_sigma_pct = 3.854"]


def test_fewer_samples_than_asked_fail(capsys):
    assert main([str(CASES / "spread_samples"), "--samples", "5"]) == 1
    assert "expected 5 sample folders, found 4" in capsys.readouterr().err


def copy_samples(tmp_path):
    shutil.copytree(CASES / "spread_samples", tmp_path, dirs_exist_ok=True)
    return sample_folders(tmp_path)


def test_sample_without_post_log_fails(tmp_path):
    folders = copy_samples(tmp_path)
    (tmp_path / "tt_sample_3" / "post.log").unlink()
    with pytest.raises(RecordError, match="not found"):
        sigma_over_mean(folders, 4)


def test_garbled_sample_fails(tmp_path):
    folders = copy_samples(tmp_path)
    log = tmp_path / "tt_sample_2" / "post.log"
    log.write_text(log.read_text().replace("iout16_ua = 5.0", "iout16_ua = 5.O"))
    with pytest.raises(RecordError, match="not a number"):
        sigma_over_mean(folders, 4)


def test_sample_missing_a_code_fails(tmp_path):
    folders = copy_samples(tmp_path)
    log = tmp_path / "tt_sample_4" / "post.log"
    log.write_text(log.read_text().replace("iout31_ua = 70.0\n", ""))
    with pytest.raises(RecordError, match="codes"):
        sigma_over_mean(folders, 4)
