"""Read access time: clock 50 % at the pin to the last dout within 10 % of its rail.

For one read cycle that starts at the clock's rising 50 % crossing t_clk and ends at
t_end (the next rising edge, or the sample point before it), each dout bit's settle
time is the last moment it enters the 10 % band around the rail it holds at t_end:

    t_settle(bit) = last time in [t_clk, t_end] at which |v - rail| falls to 0.1 VDD
    t_access      = max over bits of t_settle(bit) - t_clk

A bit that is already inside its band at t_clk and stays there adds nothing. A bit
that is not within 10 % of a rail at t_end has not settled: that is an error, never a
number.
"""

import numpy as np

from meas.wave import WaveError, crossings

BAND = 0.10


def rising_edges(t, clk, vdd):
    """The clock's rising 50 % crossings."""
    return crossings(t, clk, 0.5 * vdd, rising=True)


def settle_time(t, v, t_clk, t_end, vdd, band=BAND):
    """Last time in [t_clk, t_end] at which v enters the band of the rail it ends on."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if not t[0] <= t_clk < t_end <= t[-1]:
        raise WaveError(f"cycle {t_clk:g}..{t_end:g} is not inside the record")
    v_end = float(np.interp(t_end, t, v))
    if abs(v_end) <= band * vdd:
        rail = 0.0
    elif abs(v_end - vdd) <= band * vdd:
        rail = vdd
    else:
        raise WaveError(f"output at {v_end:.3f} V is within {band:.0%} of no rail at {t_end:g}")
    sel = (t > t_clk) & (t < t_end)
    tt = np.concatenate(([t_clk], t[sel], [t_end]))
    vv = np.concatenate(([np.interp(t_clk, t, v)], v[sel], [v_end]))
    dist = np.abs(vv - rail) - band * vdd  # <= 0 inside the band
    outside = np.nonzero(dist > 0)[0]
    if outside.size == 0:
        return t_clk
    k = outside[-1]  # last sample outside; it enters between k and k+1
    d0, d1 = dist[k], dist[k + 1]
    return float(tt[k] + (tt[k + 1] - tt[k]) * d0 / (d0 - d1))


def access_time(t, clk, douts, vdd, cycles):
    """Worst access time over read cycles.

    cycles: list of (t_clk, t_end) pairs, one a read cycle; douts: list of waveforms.
    Returns (worst access in seconds, index of the cycle, index of the bit).
    """
    if not cycles:
        raise WaveError("no read cycle given")
    if not douts:
        raise WaveError("no dout waveform given")
    worst = (-1.0, None, None)
    for c, (t_clk, t_end) in enumerate(cycles):
        for b, v in enumerate(douts):
            d = settle_time(t, v, t_clk, t_end, vdd) - t_clk
            if d > worst[0]:
                worst = (d, c, b)
    return worst
