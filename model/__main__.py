"""The model bench: `python3 -m model`, signoff's command bench "model" (signoff/inval.toml).

At the corner that signoff gives (SIGNOFF_CORNER, _VDD, _TEMP; $SIGNOFF_HEADER and
$SIGNOFF_NETLIST), it makes its parameters from block runs (model/blocks.py), reruns
the split bench's circuit for the transistors' split, and prints as "name = number":

    split_error_pct   the larger over a read of 0 and of 1 of |dV_se(model) -
                      split(transistors)| / split(transistors) * 100 (row
                      model_split_agreement, at most 15)
    pfail_per_bit     the larger over the two data values of P(dV < V_os) (row
                      model_read_failure, stretch, at ss 1.08 V)
    and the parameters and terms, for the datasheet (each name says its unit).

It also writes model_curve.csv into the run folder: the failure rate against the
development time t_se (what the sae_tst edge sets), for `make model-curves`.
Exits 1, printing no figure, when any simulation, measure or input fails.
"""

import os
import sys

import numpy as np

from meas.wave import WaveError
from model import blocks as B
from model import equations as E
from model.spice import SimError, corner_vdd, env, run_dir

SPLIT_GUESS = 0.12   # of VDD: the depth of the bitline ramp that C_bl is taken over


def g_function(g_v, g):
    """V_wl -> I(V_wl)/I_cell, from the cell's DC sweep; held at its ends outside it."""
    return lambda v: np.interp(v, g_v, g)


def model(vdd):
    """Every parameter and figure at this corner, as a dict of printed names."""
    k = B.replica_k()
    cell = B.cell_current(vdd)
    rep = B.replica(vdd, k)
    cap = B.capacitances(vdd, rep["v_trip"], SPLIT_GUESS * vdd)
    off = B.sense_offset(vdd, cap["c_bl"])
    split_w, loop_w = B.split_rerun()
    g_of = {b: g_function(cell[b]["g_v"], cell[b]["g"]) for b in (0, 1)}
    reads = B.loop_terms(split_w, loop_w, vdd, rep["v_trip"], g_of)
    lag = B.isolation_lag(vdd, {b: cell[b]["i_cell"] for b in (0, 1)}, reads, split_w)

    t_rep = E.replica_time(cap["c_rbl"], vdd, rep["v_trip"], k, rep["i_rep"])
    # the read line's load with the high line floating: bl for a 0, blb for a 1
    c_line = {0: E.split_capacitance(cap["c_bl"], cap["c_blb"], cap["c_c"]),
              1: E.split_capacitance(cap["c_blb"], cap["c_bl"], cap["c_c"])}
    per_bit = {}
    for r in reads:
        b = r["bit"]
        i_cell = cell[b]["i_cell"]
        t_se = E.sense_time(cap["c_rbl"], vdd, rep["v_trip"], k, rep["i_rep"], r["t_d2s"], r["t_lead"])
        dv_se = E.split_at_sense(i_cell, t_se, c_line[b])
        dv_iso = E.isolation_lag(dv_se, lag[b]["ratio"])
        dv = E.latch_split(dv_se, dv_iso)
        p = E.read_failure(dv / i_cell, i_cell, cell[b]["sigma_i"],
                           E.offset_against(off["mu_os"], b), off["sigma_os"])
        x = {"err": E.split_error_pct(dv_se, r["split"]), "p": p, "t_se": t_se,
             "dv_se": dv_se, "dv_iso": dv_iso, "dv": dv, "r": r}
        if b in per_bit:
            raise SimError(f"the split pattern reads a {b} more than once: one read a data value")
        per_bit[b] = x
    err, _ = E.worst([per_bit[0]["err"], per_bit[1]["err"]])
    pfail, _ = E.worst([per_bit[0]["p"], per_bit[1]["p"]])

    out = {
        "split_error_pct": err,
        "pfail_per_bit": pfail,
        "k": k,
        "i_cell_ua": min(cell[0]["i_cell"], cell[1]["i_cell"]) * 1e6,
        "sigma_i_ua": max(cell[0]["sigma_i"], cell[1]["sigma_i"]) * 1e6,
        "i_rep_ua": rep["i_rep"] * 1e6,
        "v_trip_v": rep["v_trip"],
        "v_trip_pct_vdd": rep["v_trip"] / vdd * 100,
        "c_bl_ff": c_line[0] * 1e15,
        "c_blb_ff": c_line[1] * 1e15,
        "c_bl_held_ff": cap["c_bl"] * 1e15,
        "c_blb_held_ff": cap["c_blb"] * 1e15,
        "c_couple_ff": cap["c_c"] * 1e15,
        "c_rbl_ff": cap["c_rbl"] * 1e15,
        "t_rep_ps": t_rep * 1e12,
        "mu_os_mv": off["mu_os"] * 1e3,
        "sigma_os_mv": off["sigma_os"] * 1e3,
    }
    for b in (0, 1):
        x = per_bit[b]
        out.update({
            f"t_lead{b}_ps": x["r"]["t_lead"] * 1e12,
            f"t_d2s{b}_ps": x["r"]["t_d2s"] * 1e12,
            f"t_rep_run{b}_ps": x["r"]["t_rep_run"] * 1e12,
            f"t_se{b}_ps": x["t_se"] * 1e12,
            f"split{b}_model_mv": x["dv_se"] * 1e3,
            f"split{b}_mv": x["r"]["split"] * 1e3,
            f"split_error{b}_pct": x["err"],
            f"lag{b}_share": lag[b]["ratio"],
            f"latch{b}_model_mv": x["dv"] * 1e3,
            f"latch{b}_mv": x["r"]["latch"] * 1e3,
            f"pfail{b}": x["p"],
        })
    curve(vdd, cell, c_line, lag, off, per_bit)
    return out


def curve(vdd, cell, c_line, lag, off, per_bit, n=61):
    """model_curve.csv: P_fail of each data value against t_se, from 0.2 to 1.6 times
    the replica-timed t_se of the read of 0, the other terms (the lag's share too) as
    at this corner."""
    t_nom = per_bit[0]["t_se"]
    rows = []
    for t_se in np.linspace(0.2 * t_nom, 1.6 * t_nom, n):
        row = [t_se]
        for b in (0, 1):
            c = c_line[b]
            i = cell[b]["i_cell"]
            dv_se = E.split_at_sense(i, t_se, c)
            dv = E.latch_split(dv_se, E.isolation_lag(dv_se, lag[b]["ratio"]))
            row.append(E.read_failure(dv / i, i, cell[b]["sigma_i"],
                                      E.offset_against(off["mu_os"], b), off["sigma_os"]))
        rows.append(row)
    path = os.path.join(run_dir(), "model_curve.csv")
    with open(path, "w") as f:
        f.write(f"# model_curve: corner {env('SIGNOFF_CORNER')}, vdd {vdd:g} V; replica-timed "
                f"t_se {per_bit[0]['t_se'] * 1e12:.4g} ps (a 0), {per_bit[1]['t_se'] * 1e12:.4g} ps (a 1)\n")
        f.write("t_se_s,pfail0,pfail1\n")
        for row in rows:
            f.write(",".join(f"{x:.6g}" for x in row) + "\n")


def main():
    try:
        vdd = corner_vdd()
        out = model(vdd)
    except (SimError, WaveError, ValueError, OSError) as e:
        print(f"ERROR: model: {e}", file=sys.stderr)
        return 1
    for name, v in out.items():
        if not np.isfinite(v):
            print(f"ERROR: model: {name} is not a finite number", file=sys.stderr)
            return 1
    for name, v in out.items():
        print(f"{name} = {v:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
