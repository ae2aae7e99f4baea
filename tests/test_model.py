"""The read model (model/): its equations on known answers, the worse of two data values
in both orders, the loop's effective timing on known waveforms, and inputs that must fail.

No simulation runs here: the decks' outputs are stood in for by written files
(tests/cases/model_*) and by waveforms built in the test.
"""

import math
import os

import numpy as np
import pytest
from scipy.stats import norm

from model import blocks as B
from model import equations as E
from model import spice as S
from model.spice import SimError

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ---------------------------------------------------------------- equations

@pytest.mark.parametrize("z", [-3.0, 0.0, 1.0, 2.5, 5.0, 10.0, 20.0, 35.0])
def test_gaussian_tail_against_scipy(z):
    assert E.gaussian_tail(z) == pytest.approx(norm.sf(z), rel=1e-9)


def test_split_of_known_terms():
    # 50 uA for 100 ps into 40 fF: 125 mV (a factor of 2 or a swapped C would miss it)
    assert E.split_at_sense(50e-6, 100e-12, 40e-15) == pytest.approx(0.125, rel=1e-12)


def test_sense_time_of_known_terms():
    # 40 fF over the swing 1.2 - 0.66 = 0.54 V at 6 x 50 uA: 72 ps (V_trip in place of
    # the swing, R6, would give 88 ps); + t_d2s 30 ps - t_lead 20 ps = 82 ps
    assert E.replica_time(40e-15, 1.2, 0.66, 6, 50e-6) == pytest.approx(72e-12, rel=1e-12)
    t = E.sense_time(40e-15, 1.2, 0.66, 6, 50e-6, 30e-12, 20e-12)
    assert t == pytest.approx(82e-12, rel=1e-12)


def test_replica_time_refuses_a_trip_outside_the_swing():
    with pytest.raises(ValueError):
        E.replica_time(40e-15, 1.2, 1.3, 6, 50e-6)
    with pytest.raises(ValueError):
        E.replica_time(40e-15, 1.2, 0.6, 0, 50e-6)


def test_split_capacitance():
    # equal lines: C + C_c; 40 fF each and 4 fF between them: 44 fF
    assert E.split_capacitance(40e-15, 40e-15, 4e-15) == pytest.approx(44e-15, rel=1e-12)
    # no coupling: the read line's own load
    assert E.split_capacitance(40e-15, 50e-15, 0.0) == pytest.approx(40e-15, rel=1e-12)
    # unequal lines: (40 * 50 - 16) / (50 - 4) = 43.13 fF
    assert E.split_capacitance(40e-15, 50e-15, 4e-15) == pytest.approx(1984 / 46 * 1e-15, rel=1e-12)


def test_latch_split_and_lag():
    assert E.latch_split(0.150, E.isolation_lag(0.150, 0.1)) == pytest.approx(0.135, rel=1e-12)
    with pytest.raises(ValueError):
        E.isolation_lag(0.150, 1.2)


def test_pelgrom_and_spread():
    # 3.9 mV um over sqrt(0.20 x 0.13 um2) = 24.19 mV
    assert E.pelgrom_sigma(E.A_VT_NMOS, 0.20e-6, 0.13e-6) == pytest.approx(0.0241866, rel=1e-5)
    assert E.spread([3.0, 4.0], [1.0, 1.0]) == pytest.approx(5.0)
    assert E.spread([-3.0, 4.0], [2.0, 0.5]) == pytest.approx(math.hypot(6.0, 2.0))


def test_read_failure_known_answer():
    # dV = 2000 V/A x 50 uA = 100 mV against V_os ~ N(0, 20 mV), no cell spread: 5 sigma
    p = E.read_failure(2000.0, 50e-6, 0.0, 0.0, 0.020)
    assert p == pytest.approx(norm.sf(5.0), rel=1e-9)
    # with a cell spread of 7.5 uA (15 mV of dV): sigma 25 mV, 4 sigma
    p = E.read_failure(2000.0, 50e-6, 7.5e-6, 0.0, 0.020)
    assert p == pytest.approx(norm.sf(4.0), rel=1e-9)


def test_offset_works_against_one_data_value():
    # the offset is the bl - blb above which the amplifier reads 1: +10 mV hurts a 1
    p1 = E.read_failure(2000.0, 50e-6, 0.0, E.offset_against(0.010, 1), 0.020)
    p0 = E.read_failure(2000.0, 50e-6, 0.0, E.offset_against(0.010, 0), 0.020)
    assert p1 == pytest.approx(norm.sf(4.5), rel=1e-9)
    assert p0 == pytest.approx(norm.sf(5.5), rel=1e-9)
    # the other sign swaps them
    assert E.read_failure(2000.0, 50e-6, 0.0, E.offset_against(-0.010, 0), 0.020) == pytest.approx(p1)


def test_worst_in_both_orders():
    assert E.worst([3.0, 5.0]) == (5.0, 1)
    assert E.worst([5.0, 3.0]) == (5.0, 0)
    assert E.worst([1e-30, 2e-12]) == (2e-12, 1)
    assert E.worst([2e-12, 1e-30]) == (2e-12, 0)


def test_split_error():
    assert E.split_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert E.split_error_pct(90.0, 100.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        E.split_error_pct(90.0, 0.0)


# ---------------------------------------------------------------- the loop's timing

def ramp(t, pts):
    """A piecewise-linear waveform through (time ns, level) points."""
    a = np.array(pts, float)
    return np.interp(t, a[:, 0] * 1e-9, a[:, 1])


def loop_waves():
    """Two reads at 5 ns a cycle, VDD = 1 V, every edge a straight ramp, the cell's
    current linear in its word line (g(V) = V). Read of 0, cycle 1 (8-13 ns): rwl rises
    9.0-9.1 ns; rbl falls 9.1-9.3 ns, through V_trip = 0.5 V at 9.2 ns; wl0 rises
    9.2-9.3 ns, falls 9.4-9.5 ns; iso rises 9.5-9.6 ns (50 % at 9.55). So: the replica's
    effective time to the trip 0.05 + 0.10 = 0.15 ns, rwl's effective start 9.05 ns,
    t_lead 0.20 ns, the word line's effective width 0.05 + 0.10 + 0.05 = 0.20 ns, its
    effective end 9.45 ns, t_d2s 0.25 ns, t_hold 0.10 ns. Read of 1, cycle 2: the same
    5 ns later on wl1, but the word line held 0.05 ns longer (W 0.25, t_d2s 0.30)."""
    t = np.arange(0, 18e-9 + 1e-13, 1e-12)
    clk = ramp(t, [(0, 0), (2.99, 0), (3.01, 1), (5.49, 1), (5.51, 0), (7.99, 0), (8.01, 1),
                   (10.49, 1), (10.51, 0), (12.99, 0), (13.01, 1), (15.49, 1), (15.51, 0), (18, 0)])
    rwl = ramp(t, [(0, 0), (9.0, 0), (9.1, 1), (9.5, 1), (9.6, 0), (14.0, 0), (14.1, 1), (14.55, 1),
                   (14.65, 0), (18, 0)])
    rbl = ramp(t, [(0, 1), (9.1, 1), (9.3, 0), (10.6, 0), (10.8, 1), (14.1, 1), (14.3, 0), (15.6, 0),
                   (15.8, 1), (18, 1)])
    wl0 = ramp(t, [(0, 0), (9.2, 0), (9.3, 1), (9.4, 1), (9.5, 0), (18, 0)])
    wl1 = ramp(t, [(0, 0), (14.2, 0), (14.3, 1), (14.45, 1), (14.55, 0), (18, 0)])
    iso = ramp(t, [(0, 0), (9.5, 0), (9.6, 1), (10.6, 1), (10.7, 0), (14.55, 0), (14.65, 1),
                   (15.6, 1), (15.7, 0), (18, 0)])
    sae = ramp(t, [(0, 0), (9.55, 0), (9.65, 1), (10.55, 1), (10.65, 0), (14.6, 0), (14.7, 1),
                   (15.55, 1), (15.65, 0), (18, 0)])
    # bitlines: the read line falls 150 mV (read of 0: bl; of 1: blb); q trails by 10 mV
    bl = ramp(t, [(0, 1), (9.2, 1), (9.5, 0.85), (10.6, 0.85), (10.8, 1), (18, 1)])
    blb = ramp(t, [(0, 1), (14.2, 1), (14.55, 0.85), (15.6, 0.85), (15.8, 1), (18, 1)])
    q = ramp(t, [(0, 1), (9.2, 1), (9.5, 0.86), (10.6, 0.86), (10.8, 1), (18, 1)])
    qb = ramp(t, [(0, 1), (14.2, 1), (14.55, 0.86), (15.6, 0.86), (15.8, 1), (18, 1)])
    split_w = {"time": t, "v(clk)": clk, "v(sae)": sae, "v(iso)": iso, "v(xcol.bl)": bl,
               "v(xcol.blb)": blb, "v(xcol.q)": q, "v(xcol.qb)": qb}
    loop_w = {"time": t, "v(rwl)": rwl, "v(rbl)": rbl, "v(wl0)": wl0, "v(wl1)": wl1, "v(iso)": iso}
    return split_w, loop_w


def g_linear(v):
    return np.clip(v, 0.0, 1.0)


def test_loop_terms_known_answer():
    split_w, loop_w = loop_waves()
    reads = B.loop_terms(split_w, loop_w, 1.0, 0.5, {0: g_linear, 1: g_linear})
    r0, r1 = sorted(reads, key=lambda r: r["bit"])
    ps = 1e-12
    assert r0["t_rep_run"] == pytest.approx(150 * ps, abs=0.5 * ps)
    assert r0["t_lead"] == pytest.approx(200 * ps, abs=0.5 * ps)
    assert r0["width"] == pytest.approx(200 * ps, abs=0.5 * ps)
    assert r0["t_d2s"] == pytest.approx(250 * ps, abs=0.5 * ps)
    assert r0["t_hold"] == pytest.approx(100 * ps, abs=0.5 * ps)
    assert r1["width"] == pytest.approx(250 * ps, abs=0.5 * ps)
    assert r1["t_d2s"] == pytest.approx(300 * ps, abs=0.5 * ps)
    assert r0["split"] == pytest.approx(0.150, abs=1e-4)
    # and the model's t_se with a replica term equal to the run's effective one is the
    # word line's effective width
    t_se = E.sense_time(1e-15, 1.0, 0.5, 1, 0.5e-15 / r0["t_rep_run"], r0["t_d2s"], r0["t_lead"])
    assert t_se == pytest.approx(r0["width"], rel=1e-6)


def test_loop_terms_refuse_a_missing_edge():
    split_w, loop_w = loop_waves()
    loop_w["v(rbl)"] = np.ones_like(loop_w["v(rbl)"])    # rbl never reaches V_trip
    with pytest.raises(SimError):
        B.loop_terms(split_w, loop_w, 1.0, 0.5, {0: g_linear, 1: g_linear})


def test_loop_terms_refuse_unequal_time_points():
    split_w, loop_w = loop_waves()
    loop_w = {k: v[::2] for k, v in loop_w.items()}
    with pytest.raises(SimError):
        B.loop_terms(split_w, loop_w, 1.0, 0.5, {0: g_linear, 1: g_linear})


# ---------------------------------------------------------------- inputs that must fail

def test_missing_output_file_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    with pytest.raises(SimError):
        S.wave("model_no_such_file.txt", need=["v-sweep"])


@pytest.mark.parametrize("name", ["model_garbled.txt", "model_truncated.txt"])
def test_garbled_output_file_fails(monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    with pytest.raises(SimError):
        S.wave(name, need=["v-sweep", "i(vbl0)"])


def test_output_file_without_a_vector_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert S.wave("model_no_probe.txt", need=["v-sweep", "i(vbl1)"])["i(vbl1)"][-1] == -6.0e-05
    with pytest.raises(SimError):
        S.wave("model_no_probe.txt", need=["v-sweep", "i(vbl0)"])


def test_log_with_an_error_fails():
    with open(os.path.join(CASES, "model_error.log")) as f:
        text = f.read()
    with pytest.raises(SimError):
        S.check_log(text, "model_error.log")


def test_log_figures():
    with open(os.path.join(CASES, "model_ok.log")) as f:
        text = f.read()
    S.check_log(text, "model_ok.log")
    got = S.figures(text)
    assert got["offset0"] == pytest.approx(-5.67e-5)
    assert got["offset1"] == pytest.approx(1.2e-6)


def test_replica_k():
    assert B.replica_k() == 6
    with pytest.raises(SimError):
        B.replica_k(os.path.join(CASES, "model_replica_col_bad.sp"))


def test_environment_needed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimError):
        S.run_dir()


# ---------------------------------------------------------------- decks

def test_inline_leaves_the_netlists_cells_out():
    lines = S.inline(os.path.join(S.ROOT, "bench", "split.sp"), {"bitcell", "inval_core", "ctrl"})
    text = "\n".join(lines).lower()
    assert ".include" not in text
    assert ".subckt periph " in text and ".subckt column " in text
    assert ".subckt bitcell " not in text and ".subckt ctrl " not in text
    assert text.count(".subckt precharge ") == 1       # included by several parents, once
    assert lines[-1].strip().lower() == ".end"


def test_inline_refuses_a_missing_include(tmp_path):
    p = tmp_path / "deck.sp"
    p.write_text("* a deck\n.include no_such_file.sp\n.end\n")
    with pytest.raises(SimError):
        S.inline(str(p), set())


def test_gate_offset_copy():
    sub = [".subckt inv a y vdd vss",
           "XMn y a vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1",
           "XMp y a vdd vdd sg13_lv_pmos w=0.80u l=0.13u ng=2",
           "C1 y vss 1f",
           ".ends inv"]
    copy, devs = B.with_gate_offsets(sub, "inv_dvt")
    assert copy[0] == ".subckt inv_dvt a y vdd vss d_xmn=0 d_xmp=0"
    assert "XMn y g_xmn vss vss sg13_lv_nmos w=0.40u l=0.13u ng=1" in copy
    assert "Vo_xmn g_xmn a {d_xmn}" in copy
    assert "C1 y vss 1f" in copy and copy[-1] == ".ends inv_dvt"
    assert [(d[0], d[5], d[6], d[7]) for d in devs] == [
        ("XMn", "sg13_lv_nmos", pytest.approx(0.40e-6), pytest.approx(0.13e-6)),
        ("XMp", "sg13_lv_pmos", pytest.approx(0.80e-6), pytest.approx(0.13e-6))]
