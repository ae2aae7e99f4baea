"""`make demo`: show what the macro bench wrote and read at typical.

Reads the macro bench's waveform from a `signoff sim ... --out FOLDER` run and prints,
cycle by cycle, the operation, the address, the word written or expected, and the word
on dout at the end of the cycle, then the bench's figures (errors, access time, read
energy) as meas/macro.py computes them.
"""

import glob
import os
import re
import sys

from meas import macro
from meas import pattern as P
from meas.cycles import SAMPLE_BEFORE, bit_at, windows
from meas.wave import WaveError, read_wrdata


def run_supply(deck):
    """The supply that the run was given: its deck's `.param vdd=` line."""
    try:
        with open(deck) as f:
            for line in f:
                m = re.match(r"\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", line)
                if m:
                    return float(m.group(1))
    except OSError as e:
        raise WaveError(f"cannot read {deck}: {e}") from e
    raise WaveError(f"{deck} has no '.param vdd=' line")


def main(folder):
    found = sorted(glob.glob(os.path.join(folder, "**", "macro.txt"), recursive=True))
    if len(found) != 1:
        print(f"ERROR: expected one macro.txt under {folder}, found {len(found)}", file=sys.stderr)
        return 1
    try:
        w = read_wrdata(found[0])
        t, clk = w["time"], w["v(clk)"]
        vdd = run_supply(os.path.join(os.path.dirname(found[0]), "run.sp"))
        os.environ["SIGNOFF_VDD"] = str(vdd)
        cycles = P.macro().cycles
        wins = windows(t, clk, vdd, len(cycles))
        print(f"INVAL macro at typical ({vdd} V), {len(cycles)} cycles of {P.T * 1e9:.0f} ns")
        print("cycle  op  addr  written  expected  dout")
        for n, c in enumerate(cycles):
            when = wins[n][1] - SAMPLE_BEFORE
            bits = [bit_at(t, w[f"v(dout{i})"], when, vdd) for i in range(16)]
            dout = "".join("x" if b is None else str(b) for b in reversed(bits))
            if all(b is not None for b in bits):
                dout = f"{int(dout, 2):04X}"
            wr = f"{c.data:04X}" if c.op == "W" else "    "
            ex = f"{c.data:04X}" if c.op == "R" else "    "
            mark = "" if c.op != "R" or dout == ex else "  <- wrong"
            print(f"{n:5d}  {c.op:>2}  {c.addr if c.en else '':>4}  {wr:>7}  {ex:>8}  {dout}{mark}")
        out = macro.judge(w, cycles)
    except (WaveError, KeyError) as e:
        print(f"ERROR: {e}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.4g}")
    return 0 if out["errors"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/demo"))
