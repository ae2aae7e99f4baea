"""Post step of the split bench: the bitline split at sense enable.

Reads $SIGNOFF_DIR/split.txt (bench/split.sp) and, for each read cycle of
meas/pattern.py's split(), takes |bl - blb| at the instant sae crosses VDD/2
rising. Prints the least over the reads:

    split_mv       least split at sense enable, mV
    split_pct_vdd  the same as a share of the supply, %

A read whose sae does not rise exactly once, or whose split has the wrong sign (the
cell pulled the wrong line), is an error: nothing is printed and the step exits 1.
"""

import sys

import numpy as np

from meas import pattern as P
from meas.cycles import supply, windows
from meas.wave import WaveError, crossings, env_path, read_wrdata


def splits(t, sae, bl, blb, wins, cycles, vdd):
    """Signed split (bl - blb for a 1, blb - bl for a 0) at sae's rise, each read."""
    out = []
    rises = crossings(t, sae, 0.5 * vdd, rising=True)
    for n, c in enumerate(cycles):
        if c.op != "R":
            continue
        s, e = wins[n]
        r = rises[(rises > s) & (rises < e)]
        if len(r) != 1:
            raise WaveError(f"cycle {n}: sae rose {len(r)} times")
        d = float(np.interp(r[0], t, bl) - np.interp(r[0], t, blb))
        out.append(d if c.data & 1 else -d)
    if not out:
        raise WaveError("no read cycle")
    return out


def main():
    cycles = P.split().cycles
    try:
        w = read_wrdata(env_path("split.txt"),
                        need=("time", "v(clk)", "v(sae)", "v(xcol.bl)", "v(xcol.blb)"))
        t = w["time"]
        vdd = supply(w["v(clk)"])
        wins = windows(t, w["v(clk)"], vdd, len(cycles))
        sp = splits(t, w["v(sae)"], w["v(xcol.bl)"], w["v(xcol.blb)"], wins, cycles, vdd)
        if min(sp) <= 0:
            raise WaveError(f"a read split the bitlines the wrong way: {sp}")
    except WaveError as e:
        print(f"ERROR: split post: {e}", file=sys.stderr)
        return 1
    least = min(sp)
    print(f"split_mv = {least * 1e3:.4g}")
    print(f"split_pct_vdd = {least / vdd * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
