"""Post step of the sae_pin bench: reads with sense enable pulled early (R9, R8).

Reads $SIGNOFF_DIR/sae_pin.txt (bench/sae_pin.sp) against meas/pattern.py's
sae_pin(). The reads with sae_tst low (rows 0 and 1 before the early reads, row 2
as the history of each early read, and row 0 at the end, after the write of 1 that
follows the first early read with sae_tst still high) must all be right; only then is

    early_errors   wrong bits over the two early reads of row 0 (a 0 and a 1, same
                   history, address and timing)

printed. Otherwise the step says which read failed and exits 1: a dead read path, or a
write lost behind an early read, gives no figure.
"""

import sys

from meas import pattern as P
from meas.cycles import read_errors, supply, windows
from meas.wave import WaveError, env_path, read_wrdata


def main():
    cycles = P.sae_pin().cycles
    early = {n for n, c in enumerate(cycles) if c.op == "R" and c.sae_tst}
    normal = {n for n, c in enumerate(cycles) if c.op == "R" and not c.sae_tst}
    try:
        w = read_wrdata(env_path("sae_pin.txt"), need=("time", "v(clk)", "v(dout0)"))
        t = w["time"]
        vdd = supply(w["v(clk)"])
        wins = windows(t, w["v(clk)"], vdd, len(cycles))
        douts = [w["v(dout0)"]]
        bad = read_errors(t, douts, wins, cycles, vdd, which=normal)
        if bad:
            raise WaveError(f"{bad} of the reads with sae_tst low are wrong: no figure")
        errors = read_errors(t, douts, wins, cycles, vdd, which=early)
    except WaveError as e:
        print(f"ERROR: sae_pin post: {e}", file=sys.stderr)
        return 1
    print(f"early_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
