"""The shmoo bench's figures (meas/shmoo.py) on known runs (tests/cases/shmoo_*/, written
here; piecewise linear between their rows, so every answer below is exact).

VDD = 1 V; the cycles of meas/shmoo.py's sequence(): idle, a read of row 2 (1), the early
read of row 0 holding 0, a write of 1 to row 0, a read of row 2, the early read of row 0
holding 1. The clock's 50 % crossings rise at 1, 11, ... 51 ns and fall 5 ns later; the
record ends at 60 ns. In each early read sae_tst rises (50 %) DELAY after the clock, as
the case's grid less 40 ps (the buffers' skew), and falls 7 ns after the clock; sae
rises at the time given below and the read line falls to 1 V - split at that moment
(with a negative split, the high side falls instead); dout takes the read's result
0.3 ns after sae.

shmoo_known, grid 100, 300, 2000 ps:
    run 0  60 ps: no word line, split -0.5 mV both reads, dout 1 then 0: both wrong, FAIL
    run 1 260 ps: sae at 640 ps, splits 30 mV (read of 0) and 50 mV (read of 1), right
    run 2 1960 ps: sae at 1000 ps, before sae_tst (the replica's), splits 150 and 152 mV
  so earliest_pass_ps 260, latest_fail_ps 60, natural_sae_ps 1000,
  split_at_earliest_mv 30 (the smaller of the two reads).
shmoo_hole, grid 100, 200, 300, 2000 ps: 60 ps passes (20 and 20 mV), 160 ps fails (the
  read of 1 reads 0 on -0.5 mV), 260 ps passes with the splits swapped (50 mV for the 0,
  30 mV for the 1), 1960 ps passes: earliest 260, latest fail 160, split 30, one hole.
shmoo_never, grid 100, 2000 ps: the read of 0 gives 1 even after the replica: no figure.
shmoo_lost_write: the cell never takes the 1: no figure.
shmoo_garbled, shmoo_truncated: run 1 has a value that is no number, or ends at 38 ns
  (four clock edges of six): no figure.
"""

import os

import pytest

from meas import shmoo as S
from meas.wave import WaveError

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture(autouse=True)
def vdd_1v(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")


def measure(name, grid):
    return S.measure(os.path.join(CASES, name), grid_ps=grid)


def test_pattern_has_the_early_reads_the_cases_follow():
    cyc = S.sequence().cycles
    assert [(c.op, c.addr, c.data & 1, c.sae_tst) for c in cyc] == [
        ("-", 0, 0, 0), ("R", 2, 1, 0), ("R", 0, 0, 1), ("W", 0, 1, 0), ("R", 2, 1, 0),
        ("R", 0, 1, 1)]


def test_known_answer():
    out, rows, holes = measure("shmoo_known", (100, 300, 2000))
    assert out["earliest_pass_ps"] == pytest.approx(260, abs=0.01)
    assert out["latest_fail_ps"] == pytest.approx(60, abs=0.01)
    assert out["natural_sae_ps"] == pytest.approx(1000, abs=0.01)
    assert out["split_at_earliest_mv"] == pytest.approx(30, abs=1e-6)
    assert [r["pass"] for r in rows] == [False, True, True]
    assert rows[0]["right"] == [False, False]
    assert rows[0]["split"] == [pytest.approx(-0.0005), pytest.approx(-0.0005)]
    assert rows[1]["sae"] == [pytest.approx(0.64e-9), pytest.approx(0.64e-9)]
    assert rows[2]["tst_first"] is False and rows[1]["tst_first"] is True
    assert holes == []


def test_hole_and_swapped_splits():
    out, rows, holes = measure("shmoo_hole", (100, 200, 300, 2000))
    assert [r["pass"] for r in rows] == [True, False, True, True]
    assert out["earliest_pass_ps"] == pytest.approx(260, abs=0.01)
    assert out["latest_fail_ps"] == pytest.approx(160, abs=0.01)
    assert out["split_at_earliest_mv"] == pytest.approx(30, abs=1e-6)
    assert [r["k"] for r in holes] == [0]


def test_printed_lines():
    out, rows, _ = measure("shmoo_known", (100, 300, 2000))
    text = S.lines(out, rows)
    assert "earliest_pass_ps = 260.0" in text
    assert text[1].split()[-1] == "FAIL" and text[3].split()[-1] == "pass"


def test_a_read_that_never_passes_gives_no_figure():
    with pytest.raises(WaveError, match="never passes"):
        measure("shmoo_never", (100, 2000))


def test_a_lost_write_gives_no_figure():
    with pytest.raises(WaveError, match="did not land"):
        measure("shmoo_lost_write", (100, 2000))


@pytest.mark.parametrize("name, why", [("shmoo_garbled", "not a number"),
                                       ("shmoo_truncated", "rising clock edges")])
def test_damaged_runs_give_no_figure(name, why):
    with pytest.raises(WaveError, match=why):
        measure(name, (100, 2000))


def test_a_missing_run_gives_no_figure():
    with pytest.raises(WaveError, match="no such file"):
        measure("shmoo_known", (100, 300, 2000, 2500))


def test_an_edge_off_its_grid_gives_no_figure():
    # the runs' edges are 60, 260 and 1960 ps: against this grid the middle one is 100 ps off
    with pytest.raises(WaveError, match="not at the grid"):
        measure("shmoo_known", (100, 400, 2000))


def test_main_prints_nothing_on_a_bad_folder(capsys):
    assert S.main([os.path.join(CASES, "shmoo_never")]) == 1
    assert capsys.readouterr().out == ""
