"""Post step of the shmoo bench: the earliest sae_tst edge that still reads right.

bench/shmoo.sp (written by bench/gen_shmoo.py) runs the cycles of sequence() once for
each delay of DELAYS_PS, from the same initial state, and writes run k to
$SIGNOFF_DIR/shmoo_kk.txt. In each run row 0 of the probed column is read twice at the
same address with sae_tst rising a delay after the clock's rising edge (cycles 2 and 5):
once holding 0, and once holding 1 after a write, each after the same read of row 2
with sae_tst low, so that the two early reads see the same history, decode and timing.
sae_tst's edge fires sense enable, or the replica does, whichever is first (and, as
ctrl.sp gives it, ends the word line and rwl). In each early read the bench draws a
small current from the side that should stay high (the deck's Ioff), so that a read
with no split fails, whichever its data.

For each early read, all times from the clock's rising 50 % crossing at the macro's pin:

    delay    sae_tst's rising 50 % crossing at the pin
    sae      sae's rising 50 % crossing (the one in the cycle)
    split    the bitline split at sae's rise, signed so that a right read is positive:
             the high side less the read line (blb - bl in the read of a 0)
    wl_peak  the word line's highest level in the cycle, a share of VDD
    right    dout within 10 % of the right rail 0.2 ns before the next edge, the cell
             still holding what it held (an early read must not flip it), and a split of
             the right sign at sae's rise (the bitlines, not the simulator's rounding,
             decided the latch)

A run passes when both early reads are right. Printed, from all the runs at one corner
and supply:

    earliest_pass_ps   the least delay from which every later delay passes
    latest_fail_ps     the greatest delay that fails (absent when none fails)
    natural_sae_ps     sae's rise in the runs whose sae_tst edge came after it (the
                       replica's own timing), the mean over those reads
    split_at_earliest_mv  the smaller split at sae's rise in the earliest passing run

and, on comment lines, the table: one row a delay. A pass below a fail (a hole in the
shmoo) is printed as a note.

No figure at all, exit 1: a missing, truncated or garbled run file; a run whose read
with sae_tst low is wrong (a read path that does not work); a write of 1 that did not
land; sae_tst high outside an early read; an sae_tst edge missing, doubled, or not at its
delay (within EDGE_TOL of the grid's, after the input buffers' common skew); sae not
rising once in an early read; and a shmoo whose latest delay, where the replica fires
first, fails (the read never passes).
"""

import os
import sys

import numpy as np

from meas import pattern as P
from meas.cycles import SAMPLE_BEFORE, bit_at, supply, windows
from meas.wave import WaveError, crossings, env_path, read_wrdata

PERIOD = 5e-9  # the split bench's read period (the goal period); one write among the reads
# tsd, sae_tst's edge after the clock's at their sources, one run each: from before the
# word line can rise (a read with no split) to after the replica's own sense enable at
# the slowest supply, 50 ps apart where the boundary lies at tt (about 380 ps at 1.2 V).
# At the macro's pins sae_tst arrives 40-55 ps earlier against clk (the clock's buf_4
# drives the clock pin's load; more at 1.08 V); the table gives the delay at the pins.
DELAYS_PS = (200, 300, 350, 400, 450, 500, 600, 2000)
EDGE_TOL = 40e-12  # a run's measured delay may differ by this from the grid's (after skew)
FILE = "shmoo_{:02d}.txt"
NEED = ("time", "v(clk)", "v(sae_tst)", "v(sae)", "v(xcol.bl)", "v(xcol.blb)", "v(dout0)",
        "v(xcol.xc0.q)", "v(wl0)")


def sequence():
    """Idle, a read of row 2 (1), the early read of row 0 holding 0, a write of 1 to row 0,
    a read of row 2, the early read of row 0 holding 1. sae_tst is low in every cycle but
    the early reads; the column's other rows hold meas/pattern.py's column_init background."""
    C = P.Cycle
    return P.Sequence([C("-"),
                       C("R", 2, P.ONES),
                       C("R", 0, 0x0000, sae_tst=1),
                       C("W", 0, P.ONES),
                       C("R", 2, P.ONES),
                       C("R", 0, P.ONES, sae_tst=1)],
                      period=PERIOD, init=P.column_init({0: 0, 2: 1}))


def one_rise(t, v, vdd, start, end, what, n):
    """The one rising 50 % crossing of v inside (start, end)."""
    x = crossings(t, v, 0.5 * vdd, rising=True)
    x = x[(x > start) & (x < end)]
    if len(x) != 1:
        raise WaveError(f"cycle {n}: {what} rose {len(x)} times, not once")
    return float(x[0])


def judge_run(w, cycles, vdd):
    """One run's early reads: [{cycle, bit, delay, sae, split, ..., right}], times in s."""
    t = w["time"]
    wins = windows(t, w["v(clk)"], vdd, len(cycles))
    dout, cell = w["v(dout0)"], w["v(xcol.xc0.q)"]
    early = [n for n, c in enumerate(cycles) if c.op == "R" and c.sae_tst]
    if not early:
        raise WaveError("no read with sae_tst in the pattern")
    for n, c in enumerate(cycles):
        s, e = wins[n]
        if c.sae_tst:
            continue
        # sae_tst falls inside the early read's cycle, with the next cycle's inputs
        if np.max(w["v(sae_tst)"][(t > s) & (t < e)], initial=0.0) > 0.5 * vdd:
            raise WaveError(f"cycle {n}: sae_tst is high outside an early read")
        if c.op == "R" and bit_at(t, dout, e - SAMPLE_BEFORE, vdd) != c.data & 1:
            raise WaveError(f"cycle {n}: a read with sae_tst low is wrong: no shmoo")
        if c.op == "W" and bit_at(t, cell, e - SAMPLE_BEFORE, vdd) != c.data & 1:
            raise WaveError(f"cycle {n}: the write of {c.data & 1} did not land in the cell")
    out = []
    for n in early:
        s, e = wins[n]
        bit = cycles[n].data & 1
        t_tst = one_rise(t, w["v(sae_tst)"], vdd, s, e, "sae_tst", n)
        t_sae = one_rise(t, w["v(sae)"], vdd, s, e, "sae", n)
        bl, blb = (float(np.interp(t_sae, t, w[k])) for k in ("v(xcol.bl)", "v(xcol.blb)"))
        split = (bl - blb) if bit else (blb - bl)
        read = bit_at(t, dout, e - SAMPLE_BEFORE, vdd)
        kept = bit_at(t, cell, e - SAMPLE_BEFORE, vdd)
        wl = float(np.max(w["v(wl0)"][(t > s) & (t < e)], initial=0.0)) / vdd
        out.append({"cycle": n, "bit": bit, "delay": t_tst - s, "sae": t_sae - s,
                    "split": split, "read": read, "kept": kept, "wl_peak": wl,
                    "right": read == bit and kept == bit and split > 0})
    return out


def table(runs, grid_ps):
    """Rows of the shmoo, one a run, in the grid's order, after the edge checks."""
    if len(runs) != len(grid_ps):
        raise WaveError(f"{len(runs)} runs for {len(grid_ps)} delays")
    rows = []
    for k, (reads, d) in enumerate(zip(runs, grid_ps)):
        rows.append({"k": k, "grid": d * 1e-12,
                     "delay": float(np.mean([r["delay"] for r in reads])),
                     "sae": [r["sae"] for r in reads],
                     "split": [r["split"] for r in reads],
                     "wl_peak": [r["wl_peak"] for r in reads],
                     "right": [r["right"] for r in reads],
                     "pass": all(r["right"] for r in reads),
                     "tst_first": all(r["delay"] < r["sae"] for r in reads)})
    # each run's edge where the grid puts it, once the buffers' common skew is taken off
    skew = float(np.median([r["delay"] - r["grid"] for r in rows]))
    for r in rows:
        if abs(r["delay"] - r["grid"] - skew) > EDGE_TOL:
            raise WaveError(f"run {r['k']}: sae_tst at {r['delay'] * 1e12:.0f} ps, not at the "
                            f"grid's {r['grid'] * 1e12:.0f} ps ({skew * 1e12:+.0f} ps skew)")
    return rows


def figures(rows):
    """The shmoo's figures from its rows (times in s, splits in V) and its holes."""
    if not rows[-1]["pass"]:
        raise WaveError(f"the latest edge ({rows[-1]['delay'] * 1e12:.0f} ps) reads wrong: "
                        "the read never passes")
    k = len(rows) - 1
    while k > 0 and rows[k - 1]["pass"]:
        k -= 1
    fails = [r for r in rows if not r["pass"]]
    late = [s for r in rows if not r["tst_first"] for s in r["sae"]]
    out = {"earliest_pass_ps": rows[k]["delay"] * 1e12}
    if fails:
        out["latest_fail_ps"] = max(r["delay"] for r in fails) * 1e12
    if late:
        out["natural_sae_ps"] = float(np.mean(late)) * 1e12
    out["split_at_earliest_mv"] = min(rows[k]["split"]) * 1e3
    holes = [r for r in rows[:k] if r["pass"]]
    return out, holes


def measure(folder, grid_ps=DELAYS_PS, cycles=None, vdd=None):
    """(figures, rows, holes) of the runs shmoo_00.txt ... in `folder`; vdd from
    SIGNOFF_VDD (checked against the clock) unless given."""
    cycles = sequence().cycles if cycles is None else cycles
    runs = []
    for k in range(len(grid_ps)):
        path = os.path.join(folder, FILE.format(k))
        try:
            w = read_wrdata(path, need=NEED)
            v = supply(w["v(clk)"]) if vdd is None else vdd
            runs.append(judge_run(w, cycles, v))
        except WaveError as e:
            raise WaveError(f"{os.path.basename(path)}: {e}") from None
    rows = table(runs, grid_ps)
    out, holes = figures(rows)
    return out, rows, holes


def lines(out, rows):
    """The table's comment lines and the figures' lines, as main prints them."""
    text = ["* delay_ps  sae0_ps  sae1_ps  split0_mv  split1_mv  wl0  wl1  read0  read1  result"]
    for r in rows:
        text.append(
            f"* {r['delay'] * 1e12:8.0f} {r['sae'][0] * 1e12:8.0f} {r['sae'][1] * 1e12:8.0f} "
            f"{r['split'][0] * 1e3:10.1f} {r['split'][1] * 1e3:10.1f} "
            f"{r['wl_peak'][0]:4.2f} {r['wl_peak'][1]:4.2f} "
            f"{'ok' if r['right'][0] else 'wrong':>6} {'ok' if r['right'][1] else 'wrong':>6}  "
            f"{'pass' if r['pass'] else 'FAIL'}")
    text += [f"{k} = {v:.1f}" for k, v in out.items()]
    return text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = argv[0] if argv else env_path("")
        out, rows, holes = measure(folder)
    except WaveError as e:
        print(f"ERROR: shmoo post: {e}", file=sys.stderr)
        return 1
    for r in holes:
        print(f"note: a pass below a fail at {r['delay'] * 1e12:.0f} ps (a hole in the shmoo)",
              file=sys.stderr)
    print("\n".join(lines(out, rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
