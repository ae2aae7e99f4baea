"""Cycle-by-cycle judgement (meas/cycles.py, meas/split.py) on small known waveforms."""

import numpy as np
import pytest

from meas.cycles import (energy_per_cycle, read_errors, wl_pulse_errors, windows,
                         write_disturb)
from meas.pattern import Cycle
from meas.split import figures, reads
from meas.wave import WaveError

VDD = 1.0
NS = 1e-9


def square(t, rises, width):
    """0/1 V pulses of `width` starting at each time in rises (10 ps edges)."""
    v = np.zeros_like(t)
    for r in rises:
        v = np.maximum(v, np.clip((t - r) / 10e-12, 0, 1) * np.clip((r + width - t) / 10e-12, 0, 1))
    return v


T = np.linspace(0, 20 * NS, 4001)  # two 10 ns cycles, edges at 0.5 and 10.5 ns
CLK = square(T, [0.5 * NS, 10.5 * NS], 5 * NS)


def test_windows_and_edge_count():
    w = windows(T, CLK, VDD, 2)
    assert w[0][0] == pytest.approx(0.505 * NS, abs=1e-12)
    assert w[1][0] == pytest.approx(10.505 * NS, abs=1e-12)
    with pytest.raises(WaveError):
        windows(T, CLK, VDD, 3)


def test_energy_known_answer_and_sign():
    i = np.full_like(T, -1e-3)  # the source delivers 1 mA
    e = energy_per_cycle(T, i, VDD, 0.0, 10 * NS, i_idle=-0.1e-3)
    assert e == pytest.approx(9e-12, rel=1e-9)  # 10 pJ drawn, 1 pJ idle taken off
    e2 = energy_per_cycle(T, i, 2 * VDD, 0.0, 10 * NS, i_idle=0.0)
    assert e2 == pytest.approx(20e-12, rel=1e-9)


def test_read_errors_count_wrong_and_mid_rail_bits():
    cyc = [Cycle("R", 0, 0b01), Cycle("R", 1, 0b10)]
    wins = windows(T, CLK, VDD, 2)
    d0 = np.where(T < 10.5 * NS, 1.0, 0.0)       # right in both
    d1 = np.where(T < 10.5 * NS, 0.0, 1.0)       # right in both
    assert read_errors(T, [d0, d1], wins, cyc, VDD) == 0
    d1_bad = np.where(T < 10.5 * NS, 1.0, 0.5)   # wrong in cycle 0, mid-rail in cycle 1
    assert read_errors(T, [d0, d1_bad], wins, cyc, VDD) == 2
    assert read_errors(T, [d0, d1_bad], wins, cyc, VDD, which={1}) == 1


def test_wl_pulses_once_in_the_row_addressed():
    cyc = [Cycle("W", 1, 0), Cycle("-")]
    wins = windows(T, CLK, VDD, 2)
    wl0 = np.zeros_like(T)
    wl1 = square(T, [1 * NS], 4 * NS)
    assert wl_pulse_errors(T, [wl0, wl1], wins, cyc, VDD) == 0
    # the wrong row, a second pulse, and a pulse in the idle cycle each count once
    assert wl_pulse_errors(T, [wl1, wl0], wins, cyc, VDD) == 1
    assert wl_pulse_errors(T, [wl0, square(T, [1 * NS, 3 * NS], 1 * NS)], wins, cyc, VDD) == 1
    assert wl_pulse_errors(T, [wl0, square(T, [1 * NS, 11 * NS], 1 * NS)], wins, cyc, VDD) == 1


def test_write_disturb():
    cyc = [Cycle("W", 0, 0), Cycle("R", 0, 0)]
    wins = windows(T, CLK, VDD, 2)
    steady = np.ones_like(T)
    dip = 1.0 - 0.5 * square(T, [3 * NS], 1 * NS)
    assert write_disturb(T, [steady], wins, cyc, VDD) == 0
    assert write_disturb(T, [steady, dip], wins, cyc, VDD) == 1


def split_wave(sae, bl, blb):
    """A split waveform with iso 0.1 ns before sae and the latch nodes on the bitlines."""
    iso = square(T, [1.9 * NS, 11.9 * NS], 2.1 * NS)
    return {"time": T, "v(clk)": CLK, "v(sae)": sae, "v(iso)": iso, "v(xcol.bl)": bl,
            "v(xcol.blb)": blb, "v(xcol.q)": bl, "v(xcol.qb)": blb}


def test_split_sign_and_least():
    cyc = [Cycle("R", 0, 1), Cycle("R", 1, 0)]
    sae = square(T, [2 * NS, 12 * NS], 2 * NS)
    bl = np.where(T < 10 * NS, 1.0, 0.85)          # a 0 read with 150 mV in cycle 1
    blb = np.where(T < 10 * NS, 0.9, 1.0)          # a 1 read with 100 mV in cycle 0
    rs = reads(split_wave(sae, bl, blb), cyc, VDD)
    assert [r["split_sae"] for r in rs] == pytest.approx([0.1, 0.15], abs=1e-3)
    assert figures(rs, VDD)["split_mv"] == pytest.approx(100, abs=1)
    # the lines swapped: both reads split the wrong way, and no figure comes out
    rs2 = reads(split_wave(sae, blb, bl), cyc, VDD)
    assert max(r["split_sae"] for r in rs2) < 0
    with pytest.raises(WaveError):
        figures(rs2, VDD)
    with pytest.raises(WaveError):
        reads(split_wave(np.zeros_like(T), bl, blb), cyc, VDD)
