"""Post step of the split bench: the read path's figures around sense enable.

Reads $SIGNOFF_DIR/split.txt (bench/split.sp) and judges each read cycle of
meas/pattern.py's split(). A cycle runs from the clock's rising 50 % crossing at the
macro's pin to the next one (the last to the end of the record, which is where its next
edge would be). In the read of a 0 the cell pulls bl down (the read line) and blb is the
high side; in the read of a 1 it is the other way round. Every split is signed so that a
right read is positive: the high side less the read line, and for the sense latch
q - qb (qb - q in the read of a 0). Prints, all from the same run:

    split_mv         bitline split at sae's 50 % rise, least over the reads, mV
    split_pct_vdd    the same as a share of the supply, %
    split_max_pct_vdd  the largest split at sae's rise over the reads, % of VDD: the
                     ceiling of the design's window (own row split_ceiling, <= 15)
    floor_pct_vdd    the read line's lowest level over the whole cycle, least over the
                     reads, % of VDD (plan: >= 75)
    droop_pct_vdd    VDD less the high side's lowest level from sae's rise to the clock's
                     fall, worst (largest) over the reads, % of VDD (plan: <= 3): what the
                     latch's regeneration draws from it (R16); a dip that precharge is
                     still restoring before the read (the first access after a standby,
                     as the array source falls) is not in it. Negative when the high
                     side stays above VDD (iso's and sae's edges couple into it)
    latch_split0_mv  what the sense latch holds when iso cuts it off the bitlines: its
                     split at iso's 50 % rise, in the read of a 0, mV
    latch_split1_mv  the same in the read of a 1
    lag_pct_vdd      at iso's 50 % rise, the bitline split less the latch split, worst
                     (largest) over the reads, % of VDD (plan budget: <= 2)

VDD is the corner's supply (SIGNOFF_VDD), checked against the clock's high level.
Refused, with exit 1 and no figure at all: a missing, truncated or garbled waveform; a
read in which the clock's fall, sae's rise or iso's rise is missing or occurs more than
once; a bitline or latch split that is not positive (the wrong line pulled, the latch
the wrong way); a floor below zero; a lag below zero (the latch ahead of the
bitlines, which only regeneration into them can give).
"""

import sys

import numpy as np

from meas import pattern as P
from meas.cycles import supply, windows
from meas.wave import WaveError, crossings, env_path, read_wrdata

NEED = ("time", "v(clk)", "v(sae)", "v(iso)", "v(xcol.bl)", "v(xcol.blb)",
        "v(xcol.q)", "v(xcol.qb)")


def one_edge(t, v, vdd, start, end, rising, what, n):
    """The one 50 % crossing of v inside (start, end); anything else is an error."""
    x = crossings(t, v, 0.5 * vdd, rising=rising)
    x = x[(x > start) & (x < end)]
    if len(x) != 1:
        raise WaveError(f"cycle {n}: {what} {len(x)} times in the read, not once")
    return float(x[0])


def lowest(t, v, start, end):
    """The lowest level of v over [start, end], both ends interpolated."""
    sel = (t > start) & (t < end)
    ends = np.interp([start, end], t, v)
    return float(min(ends.min(), v[sel].min() if sel.any() else np.inf))


def reads(w, cycles, vdd):
    """Per read cycle: its data bit and the levels the figures are made of (volts)."""
    t = w["time"]
    wins = windows(t, w["v(clk)"], vdd, len(cycles))
    out = []
    for n, c in enumerate(cycles):
        if c.op != "R":
            continue
        s, e = wins[n]
        bit = c.data & 1
        bl, blb, q, qb = (w[k] for k in ("v(xcol.bl)", "v(xcol.blb)", "v(xcol.q)", "v(xcol.qb)"))
        # the read line and the high side; the latch node on each side
        low, high = (blb, bl) if bit else (bl, blb)
        q_low, q_high = (qb, q) if bit else (q, qb)
        t_fall = one_edge(t, w["v(clk)"], vdd, s, e, False, "the clock fell", n)
        t_sae = one_edge(t, w["v(sae)"], vdd, s, e, True, "sae rose", n)
        t_iso = one_edge(t, w["v(iso)"], vdd, s, e, True, "iso rose", n)

        def at(v, when):
            return float(np.interp(when, t, v))

        out.append({
            "cycle": n,
            "bit": bit,
            "split_sae": at(high, t_sae) - at(low, t_sae),
            "floor": lowest(t, low, s, e),
            "droop": vdd - lowest(t, high, t_sae, t_fall),
            "split_iso": at(high, t_iso) - at(low, t_iso),
            "latch_iso": at(q_high, t_iso) - at(q_low, t_iso),
        })
    if not out:
        raise WaveError("no read cycle in the pattern")
    return out


def figures(rs, vdd):
    """The printed figures from the reads' levels, after the sign checks."""
    for r in rs:
        n = r["cycle"]
        if r["split_sae"] <= 0:
            raise WaveError(f"cycle {n}: the bitlines split the wrong way at sae's rise "
                            f"({r['split_sae'] * 1e3:.4g} mV): the wrong line was pulled")
        if r["split_iso"] <= 0:
            raise WaveError(f"cycle {n}: the bitlines split the wrong way at iso's rise "
                            f"({r['split_iso'] * 1e3:.4g} mV)")
        if r["latch_iso"] <= 0:
            raise WaveError(f"cycle {n}: the sense latch holds the wrong value at iso's rise "
                            f"({r['latch_iso'] * 1e3:.4g} mV)")
        if r["floor"] < 0:
            raise WaveError(f"cycle {n}: the read line goes below ground ({r['floor']:.4g} V)")
        if r["split_iso"] - r["latch_iso"] < 0:
            raise WaveError(f"cycle {n}: the latch is ahead of the bitlines at iso's rise "
                            f"({r['latch_iso'] * 1e3:.4g} against {r['split_iso'] * 1e3:.4g} mV)")
    by_bit = {}
    for b in (0, 1):
        held = [r["latch_iso"] for r in rs if r["bit"] == b]
        if not held:
            raise WaveError(f"no read of a {b}: latch_split{b}_mv has nothing to measure")
        by_bit[b] = min(held)
    least = min(r["split_sae"] for r in rs)
    return {
        "split_mv": least * 1e3,
        "split_pct_vdd": least / vdd * 100,
        "split_max_pct_vdd": max(r["split_sae"] for r in rs) / vdd * 100,
        "floor_pct_vdd": min(r["floor"] for r in rs) / vdd * 100,
        "droop_pct_vdd": max(r["droop"] for r in rs) / vdd * 100,
        "latch_split0_mv": by_bit[0] * 1e3,
        "latch_split1_mv": by_bit[1] * 1e3,
        "lag_pct_vdd": max(r["split_iso"] - r["latch_iso"] for r in rs) / vdd * 100,
    }


def measure(path, cycles, vdd=None):
    """The figures of a split waveform file; vdd from SIGNOFF_VDD unless given."""
    w = read_wrdata(path, need=NEED)
    if vdd is None:
        vdd = supply(w["v(clk)"])
    return figures(reads(w, cycles, vdd), vdd)


def main():
    try:
        out = measure(env_path("split.txt"), P.split().cycles)
    except WaveError as e:
        print(f"ERROR: split post: {e}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
