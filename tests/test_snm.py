"""Butterfly read SNM (meas.snm) on known curves in tests/cases/snm_*.txt.

The known answers come from ideal piecewise-linear inverters on a 1.0 V supply,
sampled every 50 mV, in the format that bench/snm.sp writes:

    f(x) = 1.0 for x <= 0.4, falls linearly to VOL at x = 0.6, VOL above.

snm_ideal.txt, both halves with VOL = 0.2 (slope -4). In the lobe of q = 0 the square
sits with its lower-left corner on curve B (q = f(qb)) at (0.2, 0.6), where B leaves its
floor VOL, and its upper-right corner on curve A (qb = f(q)): 0.6 + s = f(0.2 + s)
= 1 - 4 (s - 0.2), so s = 0.24 V. A square further left hits the vertical part of B, one
lower hits the ramp of B, so 0.24 V is the largest; by symmetry both lobes are 0.24 V.
Half of it (a side taken as half the diagonal), sqrt(2) times it (the diagonal) or the
answer of a swapped axis (the curves coincide: no lobe) all miss by far more than 1 mV.

Unequal halves, VOL_A (qb_of_q) and VOL_B (q_of_qb): the lobe of q = 0 has its lower-left
corner at (VOL_B, 0.6) and s = (0.4 + k_A (0.4 - VOL_B)) / (1 + k_A), k_A = (1 - VOL_A)/0.2,
and the lobe of q = 1 the same with A and B exchanged. VOL_A = 0.2, VOL_B = 0.1:
q = 0 lobe (0.4 + 4 x 0.3)/5 = 0.32 V, q = 1 lobe (0.4 + 4.5 x 0.2)/5.5 = 0.23636 V.

snm_diagonal.txt: f = 1 to 0.3, down to 0.65 at 0.35, slope -1 to (0.65, 0.35), down to
0 at 0.7. The middle is its own mirror, so the two curves coincide there; +-0.2 mV of
alternating noise makes them cross many times, as a solver does. The square of each lobe
has corners (0, 0.7) and (0.3, 1.0): 0.3 V.

snm_monostable.txt: half-cell A switches at 0.05..0.25 V, below the 0.2 V that the read
leaves on q: the state q = 0 does not survive, its lobe is 0 and the read SNM is 0.
"""

import os
import shutil

import pytest

from meas import snm
from meas.wave import WaveError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_known_answer_symmetric():
    total, q0, q1, vs = snm.read_snm(case("snm_ideal.txt"))
    assert vs == pytest.approx(1.0)
    assert q0 == pytest.approx(0.24, abs=1e-3)
    assert q1 == pytest.approx(0.24, abs=1e-3)
    assert total == pytest.approx(0.24, abs=1e-3)


def test_unequal_lobes_q1_worst():
    total, q0, q1, _ = snm.read_snm(case("snm_unequal_q1.txt"))
    assert q0 == pytest.approx(0.32, abs=1e-3)
    assert q1 == pytest.approx(0.4 / 5.5 + 4.5 * 0.2 / 5.5, abs=1e-3)
    assert total == pytest.approx(q1)


def test_unequal_lobes_q0_worst():
    total, q0, q1, _ = snm.read_snm(case("snm_unequal_q0.txt"))
    assert q0 == pytest.approx(0.4 / 5.5 + 4.5 * 0.2 / 5.5, abs=1e-3)
    assert q1 == pytest.approx(0.32, abs=1e-3)
    assert total == pytest.approx(q0)


def test_diagonal_middle_with_solver_noise():
    total, q0, q1, _ = snm.read_snm(case("snm_diagonal.txt"))
    assert q0 == pytest.approx(0.30, abs=1e-3)
    assert q1 == pytest.approx(0.30, abs=1e-3)


def test_monostable_reads_zero():
    total, q0, q1, _ = snm.read_snm(case("snm_monostable.txt"))
    assert q0 == 0.0
    assert q1 > 0.2
    assert total == 0.0


def test_main_prints_the_figure(capsys):
    assert snm.main([case("snm_ideal.txt")]) == 0
    out = capsys.readouterr().out
    assert "read_snm_mv = 240.0" in out.splitlines()


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    shutil.copy(case("snm_unequal_q1.txt"), tmp_path / "snm.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert snm.main([]) == 0
    assert "read_snm_mv = 236.4" in capsys.readouterr().out.splitlines()


BAD = [
    "snm_truncated.txt",  # cut inside the last row
    "snm_short.txt",  # cut at a row end: the sweep stops at 0.6 V of 1.0 V
    "snm_garbled.txt",  # a value that is not a number
    "snm_nonmonotonic.txt",  # half-cell A rises by 150 mV on its floor
    "snm_rising.txt",  # half-cell A rises: a sign slip, not an inverter
]


@pytest.mark.parametrize("name", BAD)
def test_bad_input_raises(name):
    with pytest.raises(WaveError):
        snm.read_snm(case(name))


@pytest.mark.parametrize("name", BAD + ["snm_absent.txt"])
def test_bad_input_prints_no_number(name, capsys):
    assert snm.main([case(name)]) != 0
    cap = capsys.readouterr()
    assert "read_snm_mv" not in cap.out
    assert "ERROR" in cap.err


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveError):
        snm.read_snm(str(tmp_path / "snm.txt"))


def test_missing_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert snm.main([]) != 0
    assert "read_snm_mv" not in capsys.readouterr().out


def test_unequal_lengths_raise():
    with pytest.raises(snm.SNMError):
        snm.lobes([0.0, 0.5, 1.0], [1.0, 0.5], [1.0, 0.5, 0.0], 1.0)


def test_sweep_beyond_supply_raises():
    x = [i / 40 for i in range(41)]
    f = [1.0 if v < 0.5 else 0.0 for v in x]
    with pytest.raises(snm.SNMError):
        snm.lobes(x, f, f, 1.2)  # the sweep ends at 1.0 V, the supply is 1.2 V
