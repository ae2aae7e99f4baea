"""Post step of the macro bench: errors, access_ns, read_energy_pj and review checks.

Reads $SIGNOFF_DIR/macro.txt (written by bench/macro.sp) and judges it against
meas/pattern.py's macro():

    errors          wrong dout bits over the 16 reads (a bit off both rails is wrong)
    access_ns       clock 50 % at the pin to the last dout within 10 % of its rail, worst
                    read; printed only when every read is right
    read_energy_pj  mean energy a read cycle draws from the macro's vdd, less the idle
                    current (taken before the first clock edge) over the cycle
    e_<kind>_pj     each leaf kind's share of it: the same mean, window and idle
                    subtraction on the kind's own supply branch i(Vdd_<kind>) of the
                    flattened macro (bench/inval_flat.sp)
    read_energy_shares_pj  the shares' sum, printed as the check that they add up to
                    read_energy_pj; more than 0.1 % apart is an error
    r1_sae_early    reads whose sae fell before dout settled, or that fired sae not once
    r2_wl_pulse_errors  cycles whose word lines did not rise exactly once, in the row
                    addressed (none in an idle cycle)
    r3_write_disturb    dout bits that left their rail during a write

Exits non-zero, printing nothing, when the waveform is missing or cannot be read, holds
no kind's supply branch, or the shares do not add up.
"""

import re
import sys

from meas import pattern as P
from meas.access import settle_time
from meas.cycles import (energy_per_cycle, read_errors, sae_early, supply, wl_pulse_errors,
                         windows, write_disturb)
from meas.wave import WaveError, env_path, read_wrdata

BITS = 16


def judge(w, cycles):
    t, clk = w["time"], w["v(clk)"]
    vdd = supply(clk)
    douts = [w[f"v(dout{i})"] for i in range(BITS)]
    wls = [w[f"v(xdut.wl{r})"] for r in range(16)]
    wins = windows(t, clk, vdd, len(cycles))
    out = {"errors": read_errors(t, douts, wins, cycles, vdd)}

    reads = [n for n, c in enumerate(cycles) if c.op == "R"]
    settle = {}
    if out["errors"] == 0:
        worst = 0.0
        for n in reads:
            s, e = wins[n]
            last = max(settle_time(t, v, s, e - 0.05e-9, vdd) for v in douts)
            settle[n] = last
            worst = max(worst, last - s)
        out["access_ns"] = worst * 1e9

    # idle current: the mean over the 2 ns before the first clock edge
    t0 = wins[0][0]
    sel = (t > t0 - 2.5e-9) & (t < t0 - 0.5e-9)
    if sel.sum() < 2:
        raise WaveError("too few points before the first clock edge for the idle current")
    out["read_energy_pj"] = read_energy(t, w["i(Vdd)"], vdd, wins, reads, sel)
    out.update(energy_shares(w, vdd, wins, reads, sel, out["read_energy_pj"]))

    if settle:
        out["r1_sae_early"] = sae_early(t, w["v(xdut.sae)"], settle, wins, vdd)
    out["r2_wl_pulse_errors"] = wl_pulse_errors(t, wls, wins, cycles, vdd)
    out["r3_write_disturb"] = write_disturb(t, douts, wins, cycles, vdd)
    return out


def read_energy(t, i_vdd, vdd, wins, reads, idle):
    """Mean energy a read cycle draws through i_vdd, less the mean current over `idle`
    (a mask of the time points before the first edge) over each cycle, pJ."""
    i_idle = float(i_vdd[idle].mean())
    e = [energy_per_cycle(t, i_vdd, vdd, *wins[n], i_idle) for n in reads]
    return sum(e) / len(e) * 1e12


SHARE = re.compile(r"i\(vdd_(\w+)\)", re.IGNORECASE)


def energy_shares(w, vdd, wins, reads, idle, total, tolerance=1e-3):
    """{e_<kind>_pj: share} over every supply branch i(Vdd_<kind>) in the waveform, and
    read_energy_shares_pj, their sum, which must be within `tolerance` of `total`."""
    kinds = {m.group(1).lower(): name for name in w if (m := SHARE.fullmatch(name))}
    if not kinds:
        raise WaveError("no i(Vdd_<kind>) supply branch in the waveform: no shares")
    out = {f"e_{k}_pj": read_energy(w["time"], w[name], vdd, wins, reads, idle)
           for k, name in kinds.items()}
    shares = sum(out.values())
    if abs(shares - total) > tolerance * abs(total):
        raise WaveError(f"the kinds' shares add up to {shares:.6g} pJ, not the macro's "
                        f"{total:.6g} pJ: a branch is missing or something else is on vdd")
    out["read_energy_shares_pj"] = shares
    return out


def main():
    cycles = P.macro().cycles
    need = ["time", "v(clk)", "i(Vdd)", "v(xdut.sae)"] + [f"v(dout{i})" for i in range(BITS)]
    need += [f"v(xdut.wl{r})" for r in range(16)]
    try:
        w = read_wrdata(env_path("macro.txt"), need=need)
        out = judge(w, cycles)
    except WaveError as e:
        print(f"ERROR: macro post: {e}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    if "access_ns" not in out:
        print("note: access_ns not printed: a read returned a wrong bit", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
