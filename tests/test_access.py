"""Access-time measurement on known waveforms (tests/cases/access_*.txt, written here).

access_two_bits.txt, VDD = 1 V: clk rises 1.0 -> 1.1 ns (50 % at 1.05 ns) and falls at
6.0 -> 6.1 ns; dout0 falls linearly 1 -> 0 over 2.0 -> 3.0 ns, so it enters 0.1 V at
2.9 ns (1.85 ns after the edge); dout1 rises 0 -> 1 over 1.5 -> 2.5 ns, entering 0.9 V
at 2.4 ns (1.35 ns). The access time is 1.85 ns, set by dout0.
"""

import os

import numpy as np
import pytest

from meas.access import access_time, rising_edges, settle_time
from meas.wave import WaveError, read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.0


def load(name):
    w = read_wrdata(os.path.join(CASES, name), need=("time", "v(clk)", "v(dout0)", "v(dout1)"))
    return w["time"], w["v(clk)"], [w["v(dout0)"], w["v(dout1)"]]


def one_cycle(t, clk):
    edges = rising_edges(t, clk, VDD)
    assert len(edges) == 1
    return [(edges[0], t[-1])]


def test_known_answer():
    t, clk, douts = load("access_two_bits.txt")
    cyc = one_cycle(t, clk)
    assert cyc[0][0] == pytest.approx(1.05e-9, abs=1e-13)
    acc, c, b = access_time(t, clk, douts, VDD, cyc)
    # 1.85 ns: a factor of 2, the falling clock edge (6.05 ns) or a 50 % output
    # threshold (2.5 ns -> 1.45 ns) would all miss this by far more than 1 ps.
    assert acc == pytest.approx(1.85e-9, abs=1e-12)
    assert (c, b) == (0, 0)


def test_each_bit():
    t, clk, douts = load("access_two_bits.txt")
    t0 = one_cycle(t, clk)[0][0]
    assert settle_time(t, douts[0], t0, t[-1], VDD) - t0 == pytest.approx(1.85e-9, abs=1e-12)
    assert settle_time(t, douts[1], t0, t[-1], VDD) - t0 == pytest.approx(1.35e-9, abs=1e-12)


def test_worst_in_both_orders():
    t, clk, douts = load("access_two_bits_swapped.txt")
    acc, c, b = access_time(t, clk, douts, VDD, one_cycle(t, clk))
    assert acc == pytest.approx(1.85e-9, abs=1e-12)
    assert b == 1
    t, clk, douts = load("access_two_bits.txt")
    cyc = one_cycle(t, clk)
    assert access_time(t, clk, douts[::-1], VDD, cyc)[0] == pytest.approx(1.85e-9, abs=1e-12)


def test_worst_cycle_in_both_orders():
    # two cycles with unequal delays, given in both orders: the slower one is picked
    t = np.array([0, 1, 1.1, 2, 3, 6, 6.1, 10, 10.1, 11, 11.5, 19]) * 1e-9
    clk = np.array([0, 0, 1, 1, 1, 1, 0, 0, 1, 1, 1, 1], float)
    d = np.array([0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 0, 0], float)
    c1 = (1.05e-9, 9e-9)
    c2 = (10.05e-9, 19e-9)
    a12 = access_time(t, clk, [d], VDD, [c1, c2])
    a21 = access_time(t, clk, [d], VDD, [c2, c1])
    assert a12[0] == pytest.approx(a21[0])
    # cycle 1: d rises 2 -> 3 ns, enters 0.9 at 2.9 ns: 1.85 ns.
    # cycle 2: d falls 11 -> 11.5 ns, enters 0.1 at 11.45 ns: 1.40 ns.
    assert a12[0] == pytest.approx(1.85e-9, abs=1e-12)


def test_output_that_never_settles_raises():
    t, clk, douts = load("access_unsettled.txt")
    with pytest.raises(WaveError):
        access_time(t, clk, douts, VDD, one_cycle(t, clk))


@pytest.mark.parametrize("name", ["access_missing.txt", "access_truncated.txt", "access_garbled.txt"])
def test_bad_files_raise(name):
    with pytest.raises(WaveError):
        load(name)


def test_missing_vector_raises():
    with pytest.raises(WaveError):
        read_wrdata(os.path.join(CASES, "access_two_bits.txt"), need=("v(dout2)",))


def test_no_cycle_raises():
    t, clk, douts = load("access_two_bits.txt")
    with pytest.raises(WaveError):
        access_time(t, clk, douts, VDD, [])
