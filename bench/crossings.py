"""Table of the crossing runs that bench/crossings.mk makes (make crossings).

For each bench and crossing it reads what the run left in OUT:
  BENCH-CROSSING.rc   "exit-status start-s end-s", written by the make rule
  BENCH-CROSSING.log  what signoff sim printed (its lines on the rows are copied out)
  BENCH-CROSSING/spec/BENCH/*/run.log and post.log: the figures, printed by the deck and
                      its post script as "name = number", one folder a run (a sample)
and prints one table a bench: a figure a line, a crossing a column; a value, or the least
and the greatest over the samples. It judges no row: signoff did, and its lines say so.
It exits 1 when a run is missing, exited non-zero, or printed no figure.
"""
import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(run_dir):
    """Figures printed in one run folder, in order: {name: value}."""
    out = {}
    for name in ("run.log", "post.log"):
        path = run_dir / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            m = FIGURE.match(line)
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


def fmt(x):
    if not math.isfinite(x):
        return str(x)
    if x != 0 and (abs(x) >= 1e5 or abs(x) < 1e-3):
        return f"{x:.3g}"
    return f"{x:.4g}"


def one(out, bench, crossing):
    """(status, seconds, {figure: [values]}, row lines) of one run."""
    rc_file = out / f"{bench}-{crossing}.rc"
    log_file = out / f"{bench}-{crossing}.log"
    if not rc_file.exists() or not log_file.exists():
        return "missing", None, {}, []
    fields = rc_file.read_text().split()
    if len(fields) != 3:
        return "unreadable", None, {}, []
    rc, t0, t1 = (int(f) for f in fields)
    log = log_file.read_text(errors="replace").splitlines()
    rows = [l.strip() for l in log if l.startswith("row ") or "ERROR" in l or "rror:" in l]
    vals = {}
    runs = out / f"{bench}-{crossing}" / "spec" / bench
    for run_dir in sorted(p for p in runs.glob("*") if p.is_dir()):
        for name, v in figures(run_dir).items():
            vals.setdefault(name, []).append(v)
    if rc != 0:
        status = f"exit {rc}"
    elif not vals:
        status = "no figure"
    else:
        status = "ok"
    return status, t1 - t0, vals, rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out", type=Path)
    ap.add_argument("--benches", nargs="+", required=True)
    ap.add_argument("--crossings", nargs="+", required=True)
    a = ap.parse_args(argv)

    bad = []
    total = 0
    starts, ends = [], []
    notes = []
    for bench in a.benches:
        results = {c: one(a.out, bench, c) for c in a.crossings}
        names = []
        for c in a.crossings:
            for n in results[c][2]:
                if n not in names:
                    names.append(n)
        head = [bench] + a.crossings
        lines = []
        for n in names:
            cells = [n]
            for c in a.crossings:
                v = results[c][2].get(n)
                if not v:
                    cells.append("-")
                elif len(v) == 1:
                    cells.append(fmt(v[0]))
                else:
                    cells.append(f"{fmt(min(v))}..{fmt(max(v))} ({len(v)})")
            lines.append(cells)
        lines.append(["status"] + [results[c][0] for c in a.crossings])
        lines.append(["seconds"] + [str(results[c][1]) if results[c][1] is not None else "-"
                                    for c in a.crossings])
        widths = [max(len(r[i]) for r in [head] + lines) for i in range(len(head))]
        print("| " + " | ".join(h.ljust(w) for h, w in zip(head, widths)) + " |")
        print("|" + "|".join("-" * (w + 2) for w in widths) + "|")
        for r in lines:
            print("| " + " | ".join(x.ljust(w) for x, w in zip(r, widths)) + " |")
        print()
        for c in a.crossings:
            status, secs, _, rows = results[c]
            if secs is not None:
                total += secs
            if status != "ok":
                bad.append(f"{bench} at {c}: {status}")
            for r in rows:
                notes.append(f"{bench} at {c}: {r}")
            rc_file = a.out / f"{bench}-{c}.rc"
            if rc_file.exists() and len(rc_file.read_text().split()) == 3:
                _, t0, t1 = (int(f) for f in rc_file.read_text().split())
                starts.append(t0)
                ends.append(t1)
    if notes:
        print("signoff's lines on the rows and errors:")
        for n in notes:
            print("  " + n)
    if starts:
        print(f"runs: {total} s added up, {max(ends) - min(starts)} s from the first start "
              f"to the last end")
    if bad:
        print("crossings FAILED (signoff's exit status, or no figure; its lines above say which row):")
        for b in bad:
            print("  " + b)
        return 1
    print("crossings: every run ran and printed its figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
