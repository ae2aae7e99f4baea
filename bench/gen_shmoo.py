"""Writes bench/shmoo.sp: the sae_tst shmoo on the short read path.

The deck includes bench/read_path.sp (the split and sae_pin benches' short, fully loaded
read path) and drives it with meas/shmoo.py's sequence(); the pins, the clock, the
sources and the initial contents come from bench/gen_decks.py's own functions, imported
and not changed, so the shmoo's read path and stimuli are those of the split bench.
sae_tst's source is the deck's own: it rises tsd after the clock's rising edge in the
two early reads, and the .control block reruns the transient once for each delay of
meas/shmoo.py's DELAYS_PS (alterparam, reset: each run starts from the same initial
state), writing shmoo_kk.txt for meas/shmoo.py.

Run `python3 bench/gen_shmoo.py` (or `make shmoo`, which does it first) after changing
meas/shmoo.py, meas/pattern.py or a parent's ports in spice/.
"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import gen_decks as G  # noqa: E402
from gen_decks import P  # noqa: E402  (meas.pattern, as gen_decks imports it)
from meas import shmoo as S  # noqa: E402

OUT = os.path.join(HERE, "shmoo.sp")
# a 50 ps cap on the step: the latch's decision on a split of a few mV is the figure. At
# tt 1.2 V a 100 ps cap gave the same pass and fail at every delay tried (355-456 ps) and
# splits within 2-4 mV where they rise 1.5 mV a ps (notes/curves.md)
MAX_STEP = "50p"


def tst_source(seq):
    """sae_tst: rises tsd after the clock's rising edge of each early read (the ramp
    centred there, as the clock's is on its edge) and falls with the next cycle's inputs."""
    cycles = seq.cycles
    out = ["* sae_tst: low, rising tsd after the clock's rising edge of each early read and",
           "* falling with the next cycle's inputs; tsd is set by the .control block",
           ".param tsd=1n",
           "Vsae_tst sae_tst_s 0 PWL(0 0"]
    for n, c in enumerate(cycles):
        if not c.sae_tst:
            continue
        if n + 1 >= len(cycles):
            t_off = seq.t_end - P.EDGE
        else:
            t_off = seq.edge(n + 1) - P.SETUP_SHARE * seq.period
        rise = seq.edge(n) - P.EDGE / 2
        out.append(f"+ {{{G.ns(rise)}+tsd}} 0 {{{G.ns(rise + P.EDGE)}+tsd}} {{vdd}}"
                   f"   ; cycle {n:2d}: {G.describe(c)}, tsd after clk")
        what = "the end of the record" if n + 1 >= len(cycles) else f"cycle {n + 1:2d}"
        out.append(f"+ {G.ns(t_off)} {{vdd}} {G.ns(t_off + P.EDGE)} 0   ; {what}: sae_tst=0")
    out.append(f"+ {G.ns(seq.t_end + P.EDGE)} 0)")
    out.append("Xbsae_tst sae_tst sae_tst_s vddio 0 sg13g2_buf_1")
    return out


def offset_sources(seq):
    """A current source against each early read's data, one a cycle; the deck's comment
    lines below give the reason and the size."""
    out = ["* The amplifier's input offset is zero on the mean models, where rounding decides a",
           "* read with no split (0 or 1 from run to run). 60 nA, the sae_pin bench's 20 MOhm",
           "* at 1.2 V, drawn from the side that should stay high through each early read's",
           "* cycle pulls the bitlines about 0.5 mV the wrong way by an early sense enable (a",
           "* normal read's split is 140 mV and more): a read with no split fails, both ways."]
    for n, c in enumerate(seq.cycles):
        if not c.sae_tst:
            continue
        side = "xcol.bl" if c.data & 1 else "xcol.blb"  # a read of 1 draws blb: bl stays high
        on = seq.edge(n) - P.SETUP_SHARE * seq.period
        off = seq.t_end - P.EDGE if n + 1 >= len(seq.cycles) else \
            seq.edge(n + 1) - P.SETUP_SHARE * seq.period
        out.append(f"Ioff{n} {side} 0 PWL(0 0 {G.ns(on)} 0 {G.ns(on + P.EDGE)} 60n "
                   f"{G.ns(off)} 60n {G.ns(off + P.EDGE)} 0)   ; cycle {n:2d}: {G.describe(c)}")
    return out


def control(seq, saves):
    lines = [".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt=7"]
    for k, d in enumerate(S.DELAYS_PS):
        lines += [f"* run {k:2d}: sae_tst {d} ps after clk",
                  f"alterparam tsd={d}p",
                  "reset",
                  *G.save_lines(saves),
                  f"tran 200p {G.ns(seq.t_end)} 0 {MAX_STEP}",
                  f"wrdata {S.FILE.format(k)} {' '.join(saves)}",
                  "destroy all"]
    return lines + [".endc", ".end"]


def deck():
    design = G.read_design()
    _, pins = G.read_path_netlist(design)
    if "sae_tst" not in pins:
        raise G.GenError("the read path has no sae_tst pin")
    seq = S.sequence()
    saves = ["v(clk)", "v(sae_tst)", "v(sae)", "v(xcol.bl)", "v(xcol.blb)", "v(dout0)",
             "v(xcol.xc0.q)", "v(wl0)"]
    if tuple(["time", *saves]) != S.NEED:
        raise G.GenError("the saved vectors are not those meas/shmoo.py reads")
    grid = ", ".join(str(d) for d in S.DELAYS_PS)
    lines = ["* shmoo: the earliest sae_tst edge that still reads right, on the short read path.",
             "* Generated by bench/gen_shmoo.py (with bench/gen_decks.py's functions) from",
             "* meas/shmoo.py and spice/: edit those, not this file.",
             "* Row 0 of the probed column is read holding 0 and, after a write, holding 1, each",
             "* after the same read of row 2, with sae_tst rising tsd after the clock's edge (at the",
             "* sources; at the macro's pins 40-55 ps less, the clock's buffer being the slower);",
             f"* the transient runs once for each tsd: {grid} ps.",
             "* meas/shmoo.py prints the table and earliest_pass_ps (the least delay from which",
             "* every later one reads right), latest_fail_ps and natural_sae_ps.",
             "* Run: signoff sim signoff/inval.toml shmoo --corner tt --samples 0 --at vdd=1.08,1.2,1.32",
             ".include bench/read_path.sp", ".include sg13g2_stdcell.spice",
             "Vdd vdd 0 {vdd}   ; the read path's supply", "Vio vddio 0 {vdd}   ; drivers and loads"]
    src = G.sources(seq, [p for p in pins if p != "sae_tst"], "shmoo")
    src[0] = src[0].replace("meas/pattern.py: shmoo", "meas/shmoo.py: sequence")
    lines += src
    lines += tst_source(seq)
    lines += ["* initial contents of the column's cells (meas/shmoo.py)"]
    lines += [G.cell_ic(f"xcol.xc{row}", bit) for row, bit in seq.init.items()]
    lines += G.standby_ic("xper.")
    lines += offset_sources(seq)
    lines += control(seq, saves)
    return "\n".join(lines) + "\n"


def main():
    try:
        text = deck()
    except G.GenError as e:
        print(f"ERROR: gen_shmoo: {e}", file=sys.stderr)
        return 1
    with open(OUT, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
