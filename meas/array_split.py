"""Post step of the array split bench: the split at sense enable of every cell.

Reads $SIGNOFF_DIR/array_split.txt (bench/array_split.sp) and judges each read cycle of
meas/pattern.py's array_split(): the whole macro reads each of its 16 words once. A
cycle runs from the clock's rising 50 % crossing at the macro's pin to the next one (the
last to the end of the record). In each read, at sae's one 50 % rise, every column's
split is the high side less the read line, signed by the bit the word holds there: the
cell holding 1 pulls blb down (bl - blb), the cell holding 0 pulls bl down (blb - bl).
A right read's split is positive; a cell that pulled the wrong line, or none, gives a
split at or below zero, which is printed as it is. Prints, all from the same run:

    split_mv        the least split over the 256 cells (16 reads x 16 columns), mV
    split_pct_vdd   the same as a share of the supply, %
    least_word      the word (address) of the read that holds the least split
    least_column    its column (bit)
    split_mean_mv   the mean split over the 256 cells, mV
    split_sigma_mv  their standard deviation, mV
    split_max_pct_vdd  the largest split over the 256 cells, % of VDD
    errors          wrong dout bits over the 16 reads (meas/cycles.py: a bit off both
                    rails at the end of its cycle is wrong)

VDD is the corner's supply (SIGNOFF_VDD), checked against the clock's high level.
Refused, with exit 1 and no figure at all: a missing, truncated or garbled waveform, a
number of clock edges other than the pattern's, and a read in which sae's rise is
missing or occurs more than once.
"""

import sys

import numpy as np

from meas import pattern as P
from meas.cycles import read_errors, supply, windows
from meas.split import one_edge
from meas.wave import WaveError, env_path, read_wrdata

BITS = 16


def bitline_names(bit):
    """The waveform's names of column `bit`'s bitlines (bench/gen_decks.py, bitline_nets)."""
    where = "xdut" if bit == 0 else "xdut.xarr"
    return f"v({where}.bl{bit})", f"v({where}.blb{bit})"


NEED = ("time", "v(clk)", "v(xdut.sae)",
        *(n for b in range(BITS) for n in bitline_names(b)),
        *(f"v(dout{i})" for i in range(BITS)))


def splits(w, cycles, vdd):
    """[(word, column, split in volts)] for every cell read, in the pattern's order."""
    t = w["time"]
    wins = windows(t, w["v(clk)"], vdd, len(cycles))
    out = []
    for n, c in enumerate(cycles):
        if c.op != "R":
            continue
        s, e = wins[n]
        t_sae = one_edge(t, w["v(xdut.sae)"], vdd, s, e, True, "sae rose", n)
        for b in range(BITS):
            bl, blb = (float(np.interp(t_sae, t, w[k])) for k in bitline_names(b))
            bit = (c.data >> b) & 1
            out.append((c.addr, b, bl - blb if bit else blb - bl))
    if not out:
        raise WaveError("no read cycle in the pattern")
    return out


def figures(cells, vdd):
    """The printed figures from the cells' splits (volts)."""
    v = np.array([s for _, _, s in cells])
    k = int(np.argmin(v))
    return {
        "split_mv": float(v[k]) * 1e3,
        "split_pct_vdd": float(v[k]) / vdd * 100,
        "least_word": cells[k][0],
        "least_column": cells[k][1],
        "split_mean_mv": float(v.mean()) * 1e3,
        "split_sigma_mv": float(v.std(ddof=1)) * 1e3,
        "split_max_pct_vdd": float(v.max()) / vdd * 100,
    }


def measure(path, cycles, vdd=None):
    """The figures of an array split waveform file; vdd from SIGNOFF_VDD unless given."""
    w = read_wrdata(path, need=NEED)
    if vdd is None:
        vdd = supply(w["v(clk)"])
    cells = splits(w, cycles, vdd)
    out = figures(cells, vdd)
    t = w["time"]
    wins = windows(t, w["v(clk)"], vdd, len(cycles))
    out["errors"] = read_errors(t, [w[f"v(dout{i})"] for i in range(BITS)], wins, cycles, vdd)
    return out


def main():
    try:
        out = measure(env_path("array_split.txt"), P.array_split().cycles)
    except WaveError as e:
        print(f"ERROR: array_split post: {e}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
