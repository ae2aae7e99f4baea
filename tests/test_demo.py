"""`make demo`'s check that the simulation ran through (meas/demo.py), on ngspice logs
written here: tests/cases/demo_ok.log (notes and a warning, as a good macro run at tt
writes them) and demo_failed.log (a transient that stopped on a too small step)."""

import os

import pytest

from meas.demo import check_log, main
from meas.wave import WaveError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_good_log_passes():
    check_log(os.path.join(CASES, "demo_ok.log"))


def test_failed_run_fails():
    with pytest.raises(WaveError, match="Timestep too small"):
        check_log(os.path.join(CASES, "demo_failed.log"))


def test_missing_log_fails():
    with pytest.raises(WaveError):
        check_log(os.path.join(CASES, "demo_absent.log"))


def test_no_waveform_fails_the_demo(tmp_path, capsys):
    assert main(str(tmp_path)) == 1
    assert "did not run through" in capsys.readouterr().err
