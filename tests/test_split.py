"""The split bench's figures (meas/split.py) on known waveforms (tests/cases/split_*.txt,
written here; piecewise linear between their rows, so every answer below is exact).

VDD = 1 V; the cycles of meas/pattern.py's split(): idle, a read of 0 (row 0), a read
of 1 (row 1). The clock's 50 % crossings: rising at 1, 11 and 21 ns, falling at 6, 16
and 26 ns; the record ends at 30 ns. In each read, at t0 = 11 or 21 ns: iso rises from
t0+1.3 to t0+1.5 ns (50 % at t0+1.4), sae from t0+1.5 to t0+1.7 ns (50 % at t0+1.6),
and the lines move from t0+1.0 ns on in one of two profiles:

    profile a: the read line falls 0.25 V/ns to 0.50 V at t0+3.0, holds, dips to 0.45 V
               at t0+5.2 (after the clock's fall) and is restored at t0+6.0; the high side
               falls 0.01 V/ns to 0.98 V, holds, dips to 0.90 V at t0+5.2 (after the
               clock's fall). The latch's read node reaches 0.92 V and its high node
               0.996 V at iso's rise.
        at sae (t0+1.6): 0.994 - 0.85 = 144 mV; at iso (t0+1.4): 0.996 - 0.90 = 96 mV,
        latch 0.996 - 0.92 = 76 mV, lag 20 mV; floor 0.45 V; droop 20 mV.
    profile b: the read line falls 0.3 V/ns to 0.40 V, dips to 0.35 V after the fall; the
               high side falls 0.005 V/ns to 0.99 V, dips to 0.95 V after the fall; the
               latch holds 0.91 and 0.998 V at iso's rise.
        at sae: 0.997 - 0.82 = 177 mV; at iso: 0.998 - 0.88 = 118 mV, latch 88 mV, lag
        30 mV; floor 0.35 V; droop 10 mV.

split_two_reads.txt reads the 0 with profile a and the 1 with profile b;
split_two_reads_swapped.txt the other way round. Either way: split 144 mV (a), floor
35 % (b), droop 2 % (a), lag 3 % (b). A factor of 2, a swapped edge (sae for iso: 96
against 144 mV, latch 538 mV), a window to the next edge for the droop (10 %) or to the
clock's fall for the floor (40 %), or a swapped sign would all miss these.
"""

import os

import pytest

from meas import pattern as P
from meas import split as S
from meas.wave import WaveError

CASES = os.path.join(os.path.dirname(__file__), "cases")
CYCLES = P.split().cycles


@pytest.fixture(autouse=True)
def vdd_1v(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")


def figures(name):
    return S.measure(os.path.join(CASES, name), CYCLES)


WORST = {"split_mv": 144.0, "split_pct_vdd": 14.4, "split_max_pct_vdd": 17.7,
         "floor_pct_vdd": 35.0, "droop_pct_vdd": 2.0, "lag_pct_vdd": 3.0}


def test_pattern_is_a_read_of_0_then_of_1():
    # the case files follow this order of cycles
    assert [(c.op, c.data & 1) for c in CYCLES] == [("-", 0), ("R", 0), ("R", 1)]


def test_known_answer():
    f = figures("split_two_reads.txt")
    for k, v in WORST.items():
        assert f[k] == pytest.approx(v, abs=1e-6), k
    assert f["latch_split0_mv"] == pytest.approx(76.0, abs=1e-6)
    assert f["latch_split1_mv"] == pytest.approx(88.0, abs=1e-6)


def test_each_read():
    w = S.read_wrdata(os.path.join(CASES, "split_two_reads.txt"), need=S.NEED)
    r0, r1 = S.reads(w, CYCLES, 1.0)
    assert (r0["bit"], r1["bit"]) == (0, 1)
    assert r0["split_sae"] == pytest.approx(0.144, abs=1e-9)
    assert r1["split_sae"] == pytest.approx(0.177, abs=1e-9)
    assert r0["split_iso"] == pytest.approx(0.096, abs=1e-9)
    assert r1["split_iso"] == pytest.approx(0.118, abs=1e-9)
    assert r0["latch_iso"] == pytest.approx(0.076, abs=1e-9)
    assert r1["latch_iso"] == pytest.approx(0.088, abs=1e-9)
    assert r0["floor"] == pytest.approx(0.45, abs=1e-9)
    assert r1["floor"] == pytest.approx(0.35, abs=1e-9)
    assert r0["droop"] == pytest.approx(0.02, abs=1e-9)
    assert r1["droop"] == pytest.approx(0.01, abs=1e-9)


def test_a_dip_before_sense_enable_is_not_droop():
    # split_dip_before_read.txt: split_two_reads.txt with the read of 0's high side (blb)
    # and its latch node dipping to 0.9 V at t0+0.3 ns and back at t0+0.6, before the
    # bitlines move (as when precharge restores a dip after a standby): droop stays 2 %
    f = figures("split_dip_before_read.txt")
    for k, v in WORST.items():
        assert f[k] == pytest.approx(v, abs=1e-6), k


def test_worst_in_both_orders():
    a = figures("split_two_reads.txt")
    b = figures("split_two_reads_swapped.txt")
    for k, v in WORST.items():
        assert b[k] == pytest.approx(v, abs=1e-6), k
        assert a[k] == pytest.approx(b[k], abs=1e-9), k
    # the latch splits follow their reads
    assert b["latch_split0_mv"] == pytest.approx(88.0, abs=1e-6)
    assert b["latch_split1_mv"] == pytest.approx(76.0, abs=1e-6)


@pytest.mark.parametrize("name, why", [
    ("split_no_sae.txt", "sae rose 0 times"),
    ("split_iso_twice.txt", "iso rose 2 times"),
    ("split_no_fall.txt", "the clock fell 0 times"),
    ("split_wrong_line.txt", "wrong way"),
    ("split_latch_wrong.txt", "latch holds the wrong value"),
])
def test_bad_read_is_refused(name, why):
    with pytest.raises(WaveError, match=why):
        figures(name)


@pytest.mark.parametrize("name", ["split_truncated.txt", "split_garbled.txt", "split_absent.txt"])
def test_unreadable_waveform_is_refused(name):
    with pytest.raises(WaveError):
        figures(name)


def test_vdd_that_is_not_the_clocks_is_refused(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(WaveError, match="high level"):
        figures("split_two_reads.txt")


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    with open(os.path.join(CASES, "split_two_reads.txt")) as f:
        (tmp_path / "split.txt").write_text(f.read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert S.main() == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(out) == set(WORST) | {"latch_split0_mv", "latch_split1_mv"}
    assert float(out["split_mv"]) == pytest.approx(144.0)
    assert float(out["lag_pct_vdd"]) == pytest.approx(3.0)


@pytest.mark.parametrize("name", ["split_latch_wrong.txt", "split_truncated.txt"])
def test_main_prints_nothing_when_refused(tmp_path, monkeypatch, capsys, name):
    with open(os.path.join(CASES, name)) as f:
        (tmp_path / "split.txt").write_text(f.read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert S.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ERROR" in captured.err


def test_main_without_waveform_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert S.main() == 1
    assert capsys.readouterr().out == ""
