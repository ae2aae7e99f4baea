"""Cycle-by-cycle judgement of a macro-level waveform against meas/pattern.py.

The clock is taken at the macro's pin (after the bench's buffer): cycle n runs from its
rising 50 % crossing to the next one (the last to the end of the record). A read's
output is sampled SAMPLE_BEFORE the end of its cycle; a bit that is not within 10 % of a
rail there is wrong, whatever side of VDD/2 it lies on.
"""

import os

import numpy as np

from meas.access import BAND, rising_edges
from meas.wave import WaveError, crossings

SAMPLE_BEFORE = 0.2e-9


def supply(clk):
    """The corner's supply from SIGNOFF_VDD, checked against the clock's high level."""
    v = os.environ.get("SIGNOFF_VDD")
    if v is None:
        raise WaveError("SIGNOFF_VDD is not set")
    vdd = float(v)
    if not 0.5 < vdd < 2.0:
        raise WaveError(f"SIGNOFF_VDD = {v} is no supply of this kit's core devices")
    if abs(float(np.max(clk)) - vdd) > 0.05 * vdd:
        raise WaveError(f"the clock's high level {np.max(clk):.3f} V is not the supply {vdd} V")
    return vdd


def windows(t, clk, vdd, n_cycles):
    """(start, end) of each cycle; the number of rising edges must be n_cycles."""
    edges = rising_edges(t, clk, vdd)
    if len(edges) != n_cycles:
        raise WaveError(f"{len(edges)} rising clock edges, the pattern has {n_cycles} cycles")
    ends = list(edges[1:]) + [float(t[-1])]
    return [(float(a), float(b)) for a, b in zip(edges, ends)]


def bit_at(t, v, when, vdd):
    """1 or 0 where v is within 10 % of a rail at `when`, else None."""
    x = float(np.interp(when, t, v))
    if x >= (1 - BAND) * vdd:
        return 1
    if x <= BAND * vdd:
        return 0
    return None


def read_errors(t, douts, wins, cycles, vdd, which=None):
    """Wrong bits over the read cycles (all reads, or the indices in `which`)."""
    errors = 0
    for n, c in enumerate(cycles):
        if c.op != "R" or (which is not None and n not in which):
            continue
        when = wins[n][1] - SAMPLE_BEFORE
        for b, v in enumerate(douts):
            if bit_at(t, v, when, vdd) != (c.data >> b) & 1:
                errors += 1
    return errors


def pulses(t, v, vdd, start, end):
    """Rising 50 % crossings of v inside [start, end)."""
    x = crossings(t, v, 0.5 * vdd, rising=True)
    return int(np.count_nonzero((x >= start) & (x < end)))


def wl_pulse_errors(t, wls, wins, cycles, vdd):
    """Cycles whose word lines did not rise exactly once in the row addressed (R2, R13).

    An access cycle must raise its own row once and no other row; an idle one none.
    """
    bad = 0
    for n, c in enumerate(cycles):
        s, e = wins[n]
        counts = [pulses(t, v, vdd, s, e) for v in wls]
        want = [0] * len(wls)
        if c.en:
            want[c.addr] = 1
        if counts != want:
            bad += 1
    return bad


def write_disturb(t, douts, wins, cycles, vdd):
    """Bits of dout that leave their rail during a write cycle (R3)."""
    bad = 0
    for n, c in enumerate(cycles):
        if c.op != "W":
            continue
        s, e = wins[n]
        sel = (t >= s) & (t <= e)
        for v in douts:
            held = bit_at(t, v, s, vdd)
            seg = v[sel]
            if held is None:
                bad += 1
            elif held == 1 and np.min(seg) < (1 - BAND) * vdd:
                bad += 1
            elif held == 0 and np.max(seg) > BAND * vdd:
                bad += 1
    return bad


def sae_early(t, sae, settle, wins, vdd):
    """Read cycles in which sae fell before the last dout had settled (R1).

    settle: {cycle index: time the last dout entered its band}.
    """
    bad = 0
    for n, t_settle in settle.items():
        s, e = wins[n]
        falls = crossings(t, sae, 0.5 * vdd, rising=False)
        falls = falls[(falls > s) & (falls <= e + SAMPLE_BEFORE)]
        rises = crossings(t, sae, 0.5 * vdd, rising=True)
        rises = rises[(rises > s) & (rises < e)]
        if len(rises) != 1:
            bad += 1
        elif len(falls) and falls[0] < t_settle:
            bad += 1
    return bad


def energy_per_cycle(t, i_vdd, vdd, start, end, i_idle):
    """Energy drawn from vdd in [start, end], less the idle current over that time.

    i_vdd is ngspice's source current (negative when the source delivers).
    """
    sel = (t >= start) & (t <= end)
    tt = np.concatenate(([start], t[sel], [end]))
    ii = np.concatenate(([np.interp(start, t, i_vdd)], i_vdd[sel], [np.interp(end, t, i_vdd)]))
    drawn = -vdd * np.trapezoid(ii, tt)
    return drawn - (-i_idle) * vdd * (end - start)
