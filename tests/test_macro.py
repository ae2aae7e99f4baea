"""The macro bench's read energy and its shares a leaf kind (meas/macro.py), on small
known waveforms: two cycles, the clock's 50 % edges at 0.4975 and 10.4975 ns (a step
between the 5 ps samples), the record ending at 20 ns. Kind a draws 0.1 mA before 0.5 ns
(idle) and 1 mA after; kind b 0 and 0.5 mA. At 1 V, less the idle current, a draws
0.9 mA and b 0.5 mA over the two cycles (10.0 and 9.5025 ns): a mean of
0.9 mA x 9.75125 ns = 8.776125 pJ, and 4.875625 pJ.
"""

import numpy as np
import pytest

from meas.cycles import windows
from meas.macro import energy_shares, read_energy
from meas.wave import WaveError

VDD = 1.0
NS = 1e-9
T = np.linspace(0, 20 * NS, 4001)
CLK = ((T % (10 * NS) >= 0.5 * NS) & (T % (10 * NS) < 5.5 * NS)).astype(float)
IA = np.where(T < 0.5 * NS, -0.1e-3, -1e-3)
IB = np.where(T < 0.5 * NS, 0.0, -0.5e-3)
IDLE = T < 0.4 * NS
E_A, E_B = 8.776125, 4.875625


def setup():
    wins = windows(T, CLK, VDD, 2)
    return wins, [0, 1]


def test_total_known_answer():
    wins, reads = setup()
    assert wins[0][0] == pytest.approx(0.4975 * NS, abs=1e-15)
    assert wins[1][0] == pytest.approx(10.4975 * NS, abs=1e-15)
    total = read_energy(T, IA + IB, VDD, wins, reads, IDLE)
    # (the first window starts inside the 5 ps step of the currents: 0.3 ps of it lost)
    assert total == pytest.approx(E_A + E_B, rel=1e-4)


def test_shares_add_up_and_name_their_kinds():
    wins, reads = setup()
    w = {"time": T, "i(Vdd)": IA + IB, "i(Vdd_a)": IA, "i(vdd_b)": IB}
    total = read_energy(T, w["i(Vdd)"], VDD, wins, reads, IDLE)
    out = energy_shares(w, VDD, wins, reads, IDLE, total)
    assert set(out) == {"e_a_pj", "e_b_pj", "read_energy_shares_pj"}
    assert out["e_a_pj"] == pytest.approx(E_A, rel=1e-4)
    assert out["e_b_pj"] == pytest.approx(E_B, rel=1e-4)
    assert out["e_a_pj"] / out["e_b_pj"] == pytest.approx(0.9 / 0.5, rel=1e-9)
    assert out["read_energy_shares_pj"] == pytest.approx(total, rel=1e-12)


def test_missing_branch_is_refused():
    wins, reads = setup()
    w = {"time": T, "i(Vdd)": IA + IB, "i(Vdd_a)": IA}
    total = read_energy(T, w["i(Vdd)"], VDD, wins, reads, IDLE)
    with pytest.raises(WaveError, match="add up"):
        energy_shares(w, VDD, wins, reads, IDLE, total)


def test_no_branch_is_refused():
    wins, reads = setup()
    w = {"time": T, "i(Vdd)": IA + IB}
    with pytest.raises(WaveError, match="no i"):
        energy_shares(w, VDD, wins, reads, IDLE, 1.0)
