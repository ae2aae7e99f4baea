"""Hold SNM on the raised array source (meas.hold) on known curves in tests/cases/hold_*.txt.

The curves are ideal piecewise-linear inverters on a 1.0 V supply, sampled every 50 mV,
in the format that bench/hold.sp writes, whose low level is the cell's raised source:

    f(x) = 1.0 for x <= 0.5, falls linearly to VOL at x = 0.7, VOL above.

hold_raised.txt, both halves with VOL = 0.3 (a source 0.3 V above vss; slope -3.5). In
the lobe of q = 0 the square sits with its lower-left corner on curve B (q = f(qb)) at
(VOL, 0.7), where B leaves its floor, and its upper-right corner on curve A (qb = f(q)):
0.7 + s = f(0.3 + s) = 1 - 3.5 (s - 0.2), so s = 1.0 / 4.5 = 0.2222 V; by symmetry both
lobes are equal. Half the side (0.111 V), the diagonal (0.314 V) or the answer of the
read SNM's curves on 0 V (0.24 V, tests/test_snm.py) all miss by far more than 1 mV.

hold_high_source.txt, VOL = 0.6: each curve swings 0.4 V, less than half the supply, so
it is refused (a source level that high leaves no butterfly to speak of).
"""

import os
import shutil

import pytest

from meas import hold
from meas.snm import SNMError, read_snm

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_known_answer_raised_source():
    total, q0, q1, vs = read_snm(case("hold_raised.txt"))
    assert vs == pytest.approx(1.0)
    assert q0 == pytest.approx(1.0 / 4.5, abs=1e-3)
    assert q1 == pytest.approx(1.0 / 4.5, abs=1e-3)
    assert total == pytest.approx(1.0 / 4.5, abs=1e-3)


def test_main_prints_the_figure(capsys):
    assert hold.main([case("hold_raised.txt")]) == 0
    assert "hold_snm_mv = 222.2" in capsys.readouterr().out.splitlines()


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    shutil.copy(case("hold_raised.txt"), tmp_path / "hold.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert hold.main([]) == 0
    assert "hold_snm_mv = 222.2" in capsys.readouterr().out.splitlines()


def test_high_source_raises():
    with pytest.raises(SNMError):
        read_snm(case("hold_high_source.txt"))


@pytest.mark.parametrize("name", ["hold_high_source.txt", "snm_truncated.txt",
                                  "snm_garbled.txt", "hold_absent.txt"])
def test_bad_input_prints_no_number(name, capsys):
    assert hold.main([case(name)]) != 0
    cap = capsys.readouterr()
    assert "hold_snm_mv" not in cap.out
    assert "ERROR" in cap.err


def test_missing_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert hold.main([]) != 0
    assert "hold_snm_mv" not in capsys.readouterr().out
