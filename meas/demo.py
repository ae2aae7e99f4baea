"""`make demo`: show what the macro bench wrote and read at typical.

Reads the macro bench's run from a `signoff sim ... macro --corner tt --samples 0
--out FOLDER` and prints, cycle by cycle, the operation, the address, the word written
or expected, and the word on dout at the end of the cycle, then the bench's figures
(errors, access time, read energy and its shares) as meas/macro.py computes them.

A missed row does not stop it: the words and the figures are printed whatever they are,
and signoff's own lines above say which rows were met. A simulation that failed does:
no waveform, an ngspice error in the run's log, or a waveform that ends before the
pattern's last cycle exits 1.
"""

import glob
import os
import re
import sys

from meas import macro
from meas import pattern as P
from meas.cycles import SAMPLE_BEFORE, bit_at, windows
from meas.wave import WaveError, read_wrdata

# what ngspice writes when a run went wrong (its log otherwise holds notes and warnings)
NGSPICE_FAILED = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|"
                            r"^\s*fatal", re.IGNORECASE | re.MULTILINE)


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


def check_log(log):
    """The simulation ran through: its ngspice log is there and holds no error."""
    try:
        with open(log) as f:
            text = f.read()
    except OSError as e:
        raise WaveError(f"no ngspice log of the run: {e}") from e
    m = NGSPICE_FAILED.search(text)
    if m:
        line = text[text.rfind("\n", 0, m.start()) + 1:text.find("\n", m.end())]
        raise WaveError(f"the simulation failed ({log}): {line.strip()}")


def main(folder):
    found = sorted(glob.glob(os.path.join(folder, "**", "macro.txt"), recursive=True))
    if len(found) != 1:
        print(f"ERROR: expected the waveform of one macro run (macro.txt) under {folder}, "
              f"found {len(found)}: the simulation did not run through", file=sys.stderr)
        return 1
    run_dir = os.path.dirname(found[0])
    seq = P.macro()
    cycles = seq.cycles
    try:
        check_log(os.path.join(run_dir, "run.log"))
        w = read_wrdata(found[0])
        t, clk = w["time"], w["v(clk)"]
        if t[-1] < seq.t_end * (1 - 1e-6):
            raise WaveError(f"the waveform ends at {t[-1] * 1e9:.3f} ns, before the pattern's "
                            f"{seq.t_end * 1e9:.0f} ns")
        vdd = run_supply(os.path.join(run_dir, "run.sp"))
        os.environ["SIGNOFF_VDD"] = str(vdd)
        wins = windows(t, clk, vdd, len(cycles))
        print(f"INVAL macro at typical ({vdd} V), {len(cycles)} cycles of {P.T * 1e9:.0f} ns "
              "(schematic, mean models)")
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
    if out["errors"]:
        print(f"{out['errors']:.0f} wrong bits: no access time (the rows above say what is missed)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/demo"))
