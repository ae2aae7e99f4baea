"""The model's parameters, from block runs at the corner that signoff gives.

Each function writes one deck into the run folder (model/spice.py), runs it and reads
the result; nothing is shared with another bench and nothing is kept between runs.
Mean models only (signoff draws mismatch only in rows with samples): the spreads are
sensitivities to each device's threshold, taken as a small gate-voltage offset on that
device in a copy of its subcircuit, times the kit's Pelgrom terms.

    cell_current      I_cell for each data value and its spread; g(V_wl), the cell's
                      current against its word line, normalised (bitcell, DC)
    replica           V_trip (the drawn detector's DC sweep) and I_rep (the drawn replica
                      column's current over rbl's swing VDD to V_trip), on inval_core
    capacitances      C_bl, C_blb (a data column: 16 cells, the drawn periphery and the
                      dout latch) and their coupling, C_rbl over VDD to V_trip, transient
    sense_offset      the drawn amplifier's offset (inval_core, by bisection as
                      bench/sa_offset.sp does) and its spread (the schematic amplifier's
                      sensitivity to each device, by bisection with the device offset)
    split_rerun       the split bench's circuit (bench/split.sp, its measure
                      meas/split.py): the transistors' split for a 0 and a 1, and the
                      loop's edges the model's timing terms come from
    isolation_lag     the latch nodes' lag at iso's rise (R20): a data column drawn by
                      I_cell for the read's effective time, sae and iso as in the read
"""

import os
import re

import numpy as np

from meas import pattern as P
from meas import split as S
from meas.cycles import windows
from meas.wave import WaveError, crossings
from model import equations as E
from model.spice import (ROOT, SimError, deck, env, inline, simulate, subckt_names,
                         subckt_text, wave)

DEVICE = re.compile(r"^(XM\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$",
                    re.IGNORECASE)
GATE_STEP = 5e-3          # V: the gate offset of a sensitivity (central difference, +-)
OFFSET_SPAN = 0.05        # V: the offset bisection's bracket, +-, 0.1 mV off centre below
OFFSET_HALVINGS = 14      # to a 6 uV bracket


def netlist_text():
    with open(env("SIGNOFF_NETLIST")) as f:
        return f.read()


def replica_k(path=os.path.join(ROOT, "spice", "replica_col.sp")):
    """k, the replica cells on rwl, counted in the replica column's schematic, as
    layout/core.tcl counts them to draw the column (16 cells in all)."""
    with open(path) as f:
        text = f.read()
    k = len(re.findall(r"^Xr\d+\s+rbl\s+rwl\s+vdd\s+vssa\s+vss\s+replica_cell", text, re.M))
    off = len(re.findall(r"^Xr\d+\s+rbl\s+vss\s+vdd\s+vssa\s+vss\s+replica_cell", text, re.M))
    if k < 1 or k + off != 16:
        raise SimError(f"{path}: {k} replica cells on rwl and {off} off (16 wanted)")
    return k


def devices(sub_lines):
    """The MOS devices of a subcircuit's lines: [(name, d, g, s, b, model, W, L)], W the
    whole width (the schematics' w is the total over ng fingers)."""
    out = []
    for line in sub_lines:
        m = DEVICE.match(line.strip())
        if not m:
            continue
        params = {k.lower(): float(v) * 1e-6 for k, v in
                  re.findall(r"\b(w|l)=([0-9.]+(?:[eE][-+]?\d+)?)u\b", m.group(7), re.I)}
        try:
            w, l = params["w"], params["l"]
        except KeyError:
            raise SimError(f"device without w and l: {line.strip()}") from None
        out.append((m.group(1), m.group(2), m.group(3), m.group(4), m.group(5), m.group(6).lower(), w, l))
    if not out:
        raise SimError("no MOS device found in the subcircuit")
    return out


def with_gate_offsets(sub_lines, new_name):
    """A copy of a subcircuit whose every MOS gate sits behind a voltage source of its
    own, set by a parameter d_<device> (0 unless the instance gives it): V(gate) =
    V(net) + d. For an NMOS a positive d acts as a threshold lower by d; for a PMOS as
    one higher by d: the sign drops out of a root sum of squares."""
    head = sub_lines[0].split()
    devs = devices(sub_lines)
    params = " ".join(f"d_{d[0].lower()}=0" for d in devs)
    out = [" ".join([".subckt", new_name] + head[2:]) + " " + params]
    names = {d[0] for d in devs}
    for line in sub_lines[1:]:
        tok = line.split()
        if not tok or tok[0].lower() == ".ends":
            continue
        if tok[0] in names:
            nm = tok[0].lower()
            tok[2], gate = f"g_{nm}", tok[2]
            out.append(" ".join(tok))
            out.append(f"Vo_{nm} g_{nm} {gate} {{d_{nm}}}")
        else:
            out.append(line)
    out.append(f".ends {new_name}")
    return out, devs


def a_vt(model):
    return E.A_VT_NMOS if model.endswith("nmos") else E.A_VT_PMOS


# ------------------------------------------------------------------ cell current

def cell_current(vdd):
    """I_cell for a read of 0 (the cell pulls bl) and of 1 (blb), with its word line and
    both bitlines at VDD; sigma_I from each device's sensitivity; g(V), the nominal
    cell's current against its word-line level over I_cell. DC on the bitcell's
    schematic (the netlist's text), its source and bodies at ground as in a read."""
    sub = subckt_text(netlist_text(), "bitcell")
    copy, devs = with_gate_offsets(sub, "bitcell_dvt")
    body = ["* a copy of the netlist's bitcell with a gate offset source on each device"]
    body += copy
    body += ["Vdd vdd 0 {vdd}", "Vwl wl 0 {vdd}"]
    inst = []   # (bit, device or None, sign)
    for bit in (0, 1):
        cases = [(None, 0)] + [(d[0].lower(), s) for d in devs for s in (1, -1)]
        for dev, sign in cases:
            n = len(inst)
            inst.append((bit, dev, sign))
            par = f" d_{dev}={sign * GATE_STEP}" if dev else ""
            body.append(f"Vbl{n} bl{n} 0 {{vdd}}")
            body.append(f"Vblb{n} blb{n} 0 {{vdd}}")
            body.append(f"X{n} bl{n} blb{n} wl vdd 0 0 bitcell_dvt{par}")
            lo, hi = ("q", "qb") if bit == 0 else ("qb", "q")
            body.append(f".nodeset v(x{n}.{lo})=0 v(x{n}.{hi})={{vdd}}")
    # each read pulls the line on its low node's side: bl for a 0, blb for a 1
    probes = [f"i(vbl{n})" if b == 0 else f"i(vblb{n})" for n, (b, _, _) in enumerate(inst)]
    body += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9",
             # 5 mV steps past VDD: each figure is read at VDD by interpolation
             f"dc vwl 0 {vdd + 0.01:.6g} 0.005",
             "wrdata model_cell.txt " + " ".join(probes),
             ".endc", ".end"]
    simulate(deck("model_cell", "model: the bitcell's read current and its sensitivities", body))
    w = wave("model_cell.txt", need=["v-sweep"] + probes)
    vwl = w["v-sweep"]
    if vwl[0] > 0 or vwl[-1] < vdd:
        raise SimError(f"model_cell: the word-line sweep {vwl[0]:g}..{vwl[-1]:g} V does not span 0..VDD")

    def at_vdd(name):
        return float(np.interp(vdd, vwl, -w[name]))

    out = {}
    for bit in (0, 1):
        rows = [(n, d, s) for n, (b, d, s) in enumerate(inst) if b == bit]
        nom = rows[0][0]
        curve = -w[probes[nom]]
        i_cell = at_vdd(probes[nom])
        if not i_cell > 0:
            raise SimError(f"model_cell: no read current for a {bit} ({i_cell:g} A)")
        if float(curve[0]) > 0.01 * i_cell:
            raise SimError(f"model_cell: the cell draws {curve[0]:g} A with its word line low")
        sens, sig = [], []
        for d in devs:
            up = [n for n, dv, s in rows if dv == d[0].lower() and s == 1][0]
            dn = [n for n, dv, s in rows if dv == d[0].lower() and s == -1][0]
            sens.append((at_vdd(probes[up]) - at_vdd(probes[dn])) / (2 * GATE_STEP))
            sig.append(E.pelgrom_sigma(a_vt(d[5]), d[6], d[7]))
        out[bit] = {
            "i_cell": i_cell,
            "sigma_i": E.spread(sens, sig),
            "sens": dict(zip((d[0] for d in devs), sens)),
            "g_v": np.array(vwl),
            "g": np.clip(curve / i_cell, 0.0, None),
        }
    return out


# ------------------------------------------------------------------ replica and detector

def core_ports(name, **nets):
    """An inval_core instance line; unnamed ports get the quiet level of a read before
    sense enable: precharge off, write driver off, sae and iso low, grounds at 0."""
    order = ["rbl", "rwl", "done", "pre_n", "bl", "blb", "din", "wen", "sae", "iso", "q", "qb",
             "vdd", "vssa", "vss"]
    quiet = {"rbl": "vdd", "rwl": "0", "done": f"{name}_done", "pre_n": "vdd", "bl": "vdd", "blb": "vdd",
             "din": "0", "wen": "0", "sae": "0", "iso": "0", "q": f"{name}_q",
             "qb": f"{name}_qb", "vdd": "vdd", "vssa": "0", "vss": "0"}
    quiet.update(nets)
    return f"X{name} " + " ".join(quiet[p] for p in order) + " inval_core"


def replica(vdd, k):
    """V_trip: rbl where the drawn detector's first stage (d1) crosses VDD/2, rbl swept
    with rwl low. I_rep: the drawn replica column's current with rwl at VDD and rbl held
    at each level from VDD down to V_trip, over k, averaged over the swing as the
    discharge sees it: the mean of 1/I over rbl (time = C dV / I), so that
    C_rbl (VDD - V_trip) / (k I_rep) is the time of the swing at that current."""
    body = ["* the drawn core: one copy reads the replica current (rwl high), the other the",
            "* detector's trip (rwl low, rbl copied by a controlled source: no load on the",
            "* first one's current)",
            "Vdd vdd 0 {vdd}",
            "Vrbl rbl 0 {vdd}",
            "Ecp rblc 0 rbl 0 1",
            core_ports("a", rbl="rbl", rwl="vdd"),
            core_ports("b", rbl="rblc", rwl="0"),
            "Cdl b_done 0 17f   ; done's load: ctrl's fired gates",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=9",
            f"dc vrbl 0 {vdd + 0.005:.6g} 0.0025",
            "wrdata model_replica.txt i(vrbl) v(xb.xdet_d1)",
            ".endc", ".end"]
    simulate(deck("model_replica", "model: the drawn replica column's current and its detector's trip", body))
    w = wave("model_replica.txt", need=["v-sweep", "i(vrbl)", "v(xb.xdet_d1)"])
    v, i_all, d1 = w["v-sweep"], -w["i(vrbl)"], w["v(xb.xdet_d1)"]
    order = np.argsort(v)
    v, i_all, d1 = v[order], i_all[order], d1[order]
    x = crossings(v, d1, vdd / 2, rising=False)
    if len(x) != 1:
        raise SimError(f"model_replica: the detector's first stage crosses VDD/2 {len(x)} times over rbl")
    v_trip = float(x[0])
    if v[-1] < vdd:
        raise SimError(f"model_replica: the sweep of rbl ends at {v[-1]:g} V, short of VDD")
    vs = np.linspace(v_trip, vdd, 401)
    cur = np.interp(vs, v, i_all)
    if np.any(cur <= 0):
        raise SimError("model_replica: the replica column does not draw rbl down over its swing")
    inv = np.trapezoid(1.0 / cur, vs)
    i_rep = (vs[-1] - vs[0]) / inv / k
    return {"v_trip": v_trip, "i_rep": float(i_rep), "i_rep_vdd": float(cur[-1] / k)}


# ------------------------------------------------------------------ capacitances

def ramp_charge(t, i, t0, t1, t2):
    """Charge a source gives from t0 to t1 and from t1 to t2 (trapezoid)."""
    def q(a, b):
        sel = (t > a) & (t < b)
        tt = np.concatenate([[a], t[sel], [b]])
        ii = np.concatenate([[np.interp(a, t, i)], i[sel], [np.interp(b, t, i)]])
        return float(np.trapezoid(ii, tt))
    return q(t0, t1), q(t1, t2)


def capacitances(vdd, v_trip, dv_bl):
    """C_rbl over VDD to V_trip; C_bl and C_blb over VDD to VDD - dv_bl, each with the
    other line held, and c_c between them (the charge the held line's source gives
    while the other ramps).

    A source holds the line, ramps it down in 1 ns, holds it, ramps it back: the charge
    of the second half less the first is 2 C dV (leakage, the same in both, cancels;
    as bench/core_rbl.sp does). The data column is what the split bench's column 0 is:
    16 schematic cells (word lines low), the drawn periphery (inval_core) and the dout
    latch on q and qb."""
    body = ["Vdd vdd 0 {vdd}",
            "* rbl: the drawn replica column with rwl low, the detector on it",
            f"Vr rbl 0 PWL(0 {{vdd}} 1n {{vdd}} 2n {v_trip:.6g} 3n {v_trip:.6g} 4n {{vdd}} 5n {{vdd}})",
            core_ports("r", rbl="rbl"),
            "Cdl r_done 0 17f",
            "* a data column: bl ramps from 1 ns, blb from 6 ns",
            f"Vb bl 0 PWL(0 {{vdd}} 1n {{vdd}} 2n {{vdd-{dv_bl:.6g}}} 3n {{vdd-{dv_bl:.6g}}} 4n {{vdd}})",
            f"Vbb blb 0 PWL(0 {{vdd}} 6n {{vdd}} 7n {{vdd-{dv_bl:.6g}}} 8n {{vdd-{dv_bl:.6g}}} 9n {{vdd}})",
            core_ports("d", rbl="vdd", bl="bl", blb="blb", q="q", qb="qb"),
            "Xdl q qb 0 dout vdd 0 dout_latch"]
    for n in range(16):
        body.append(f"Xc{n} bl blb 0 vdd 0 0 bitcell")
        body.append(f".ic v(xc{n}.{'q' if n % 2 else 'qb'})={{vdd}}")
    body += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9", "tran 5p 10n 0 10p",
             "wrdata model_cap.txt i(vr) i(vb) i(vbb)",
             ".endc", ".end"]
    simulate(deck("model_cap", "model: C_rbl, C_bl, C_blb and their coupling", body))
    w = wave("model_cap.txt", need=["time", "i(vr)", "i(vb)", "i(vbb)"])
    t = w["time"]
    out = {}
    for key, src, t0, dv in (("c_rbl", "i(vr)", 1e-9, vdd - v_trip), ("c_bl", "i(vb)", 1e-9, dv_bl),
                             ("c_blb", "i(vbb)", 6e-9, dv_bl), ("c_c", "i(vbb)", 1e-9, dv_bl),
                             ("c_c_blb", "i(vb)", 6e-9, dv_bl)):
        q1, q2 = ramp_charge(t, w[src], t0, t0 + 2e-9, t0 + 4e-9)
        c = abs(q2 - q1) / (2 * dv)
        if key.startswith("c_c"):
            # the held line gives back what the ramped one couples into it
            if not c < 0.5 * out["c_bl"]:
                raise SimError(f"model_cap: bl to blb coupling {c:g} F is no coupling")
        elif not 1e-15 < c < 1e-12:
            raise SimError(f"model_cap: {key} = {c:g} F is no line's load")
        out[key] = c
    # the coupling measured from either side is one capacitance
    if abs(out["c_c"] - out["c_c_blb"]) > 0.05 * out["c_c"] + 0.05e-15:
        raise SimError("model_cap: bl to blb coupling differs from its two sides "
                       f"({out['c_c']:g} and {out['c_c_blb']:g} F)")
    return out


# ------------------------------------------------------------------ sense offset

def sense_offset(vdd, c_bl):
    """The drawn amplifier's offset (inval_core's, extracted) and the schematic
    amplifier's sensitivity to each device's threshold, all by bisection at once.

    Each amplifier sits on its own bitline pair (levels through 1 kOhm, the bitline's
    load) with its dout latch; sae and iso rise together at 0.35 ns from 50 ps ramps
    (bench/sa_offset.sp's timing). Each read must resolve (|q - qb| > 0.9 VDD at 2 ns) or
    the deck stops with an ERROR. The offset is the split bl - blb above which the
    amplifier reads 1, the middle of the last bracket."""
    sub = subckt_text(netlist_text(), "sense_amp")
    copy, devs = with_gate_offsets(sub, "sense_amp_dvt")
    cases = [("core", None, 0), ("nom", None, 0)] + [(d[0].lower(), d[0].lower(), s)
                                                    for d in devs for s in (1, -1)]
    body = ["* amplifiers: 0 the drawn one (inval_core, extracted), 1 the schematic's,",
            "* then the schematic's copy with each device's gate offset by +-"
            f"{GATE_STEP * 1e3:g} mV"] + copy
    body += ["Vdd vdd 0 {vdd}",
             "Vsae sae 0 PWL(0 0 0.35n 0 0.40n {vdd})",
             "Viso iso 0 PWL(0 0 0.35n 0 0.40n {vdd})"]
    for n, (tag, dev, sign) in enumerate(cases):
        body += [f"Vbl{n} vbl{n} 0 {{vdd}}", f"Vblb{n} vblb{n} 0 {{vdd}}",
                 f"Rbl{n} vbl{n} bl{n} 1k", f"Rblb{n} vblb{n} blb{n} 1k"]
        if tag == "core":
            body.append(core_ports("s", bl=f"bl{n}", blb=f"blb{n}", sae="sae", iso="iso",
                                   q=f"q{n}", qb=f"qb{n}"))
        else:
            par = f" d_{dev}={sign * GATE_STEP}" if dev else ""
            body.append(f"Xa{n} bl{n} blb{n} sae iso q{n} qb{n} vdd 0 sense_amp_dvt{par}")
        # the rest of the bitline's load (the drawn core brings its own periphery)
        body += [f"Cbl{n} bl{n} 0 {c_bl * 1e15:.4g}f", f"Cblb{n} blb{n} 0 {c_bl * 1e15:.4g}f",
                 f"Xdl{n} q{n} qb{n} sae dout{n} vdd 0 dout_latch"]
    body += [".ic v(sae)=0 v(iso)=0", ".control", "set num_threads=1", "option noinit",
             "let vs = @vdd[dc]", "set vs = \"$&vs\"", "let v90 = 0.9*vs"]
    for n in range(len(cases)):
        body += [f"let lo{n} = {-OFFSET_SPAN + 1e-4:.6g}", f"let hi{n} = {OFFSET_SPAN:.6g}"]
    body += ["let step = 0", f"while step < {OFFSET_HALVINGS + 2}"]
    for n in range(len(cases)):
        body += [f"  let dv{n} = (lo{n} + hi{n})/2",
                 f"  if step = 0", f"    let dv{n} = hi{n}", "  end",
                 f"  if step = 1", f"    let dv{n} = lo{n}", "  end",
                 f"  let a{n} = vs - (abs(dv{n}) - dv{n})/2",
                 f"  let b{n} = vs - (abs(dv{n}) + dv{n})/2",
                 f"  set a{n} = \"$&a{n}\"", f"  set b{n} = \"$&b{n}\"",
                 f"  alter vbl{n} dc = $a{n}", f"  alter vblb{n} dc = $b{n}"]
    body += ["  tran 20p 2n 0 20p"]
    for n in range(len(cases)):
        body += [f"  let dq{n} = v(q{n}) - v(qb{n})",
                 f"  let e{n} = dq{n}[length(dq{n})-1]",
                 f"  if abs(e{n}) < v90",
                 f"    echo \"ERROR: amplifier {n} did not resolve\"", "    quit 1", "  end",
                 f"  if step = 0", f"    if e{n} < 0",
                 f"      echo \"ERROR: amplifier {n}: the bracket's top does not read 1\"",
                 "      quit 1", "    end", "  end",
                 f"  if step = 1", f"    if e{n} > 0",
                 f"      echo \"ERROR: amplifier {n}: the bracket's bottom does not read 0\"",
                 "      quit 1", "    end", "  end",
                 f"  if step > 1", f"    if e{n} > 0", f"      let hi{n} = dv{n}", "    else",
                 f"      let lo{n} = dv{n}", "    end", "  end"]
    body += ["  destroy all", "  let step = step + 1", "end"]
    for n in range(len(cases)):
        body += [f"let off{n} = (lo{n} + hi{n})/2", f"echo \"offset{n} = $&off{n}\""]
    body += ["quit 0", ".endc", ".end"]
    got = simulate(deck("model_offset", "model: the sense offset and its sensitivities", body),
                   need=[f"offset{n}" for n in range(len(cases))])
    sens, sig = [], []
    for d in devs:
        nm = d[0].lower()
        up = [n for n, c in enumerate(cases) if c[1] == nm and c[2] == 1][0]
        dn = [n for n, c in enumerate(cases) if c[1] == nm and c[2] == -1][0]
        sens.append((got[f"offset{up}"] - got[f"offset{dn}"]) / (2 * GATE_STEP))
        sig.append(E.pelgrom_sigma(a_vt(d[5]), d[6], d[7]))
    return {"mu_os": got["offset0"], "mu_os_schematic": got["offset1"],
            "sigma_os": E.spread(sens, sig), "sens": dict(zip((d[0] for d in devs), sens))}


# ------------------------------------------------------------------ the split bench's circuit

LOOP = ["v(rwl)", "v(rbl)", "v(wl0)", "v(wl1)", "v(iso)"]


def split_rerun():
    """bench/split.sp as signoff runs it (its includes read in, the netlist's cells left
    to the netlist), with one more file saved for the model: rwl, rbl, the word lines
    and iso. Its split.txt is the bench's own, measured by meas/split.py."""
    drop = subckt_names(netlist_text())
    lines = inline(os.path.join(ROOT, "bench", "split.sp"), drop)
    body, saw_tran, saw_wr = [], False, False
    for line in lines[1:]:          # the bench's title line is replaced by the model's
        key = line.split()[0].lower() if line.split() else ""
        if key == "tran":
            body.append("save " + " ".join(LOOP))
            saw_tran = True
        body.append(line)
        if key == "wrdata" and "split.txt" in line:
            body.append("wrdata model_loop.txt " + " ".join(LOOP))
            saw_wr = True
    if not (saw_tran and saw_wr):
        raise SimError("bench/split.sp: no tran or no wrdata split.txt line to follow")
    simulate(deck("model_split", "model: the split bench's circuit (bench/split.sp)", body))
    return wave("split.txt", need=S.NEED), wave("model_loop.txt", need=["time"] + LOOP)


def loop_terms(split_w, loop_w, vdd, v_trip, g_of):
    """For each read of the split pattern: its data value, the transistors' split at sae
    (meas/split.py), and the loop's timing, in the cell's effective time. g_of[bit]
    maps a word-line level to g for the cell that reads `bit`.

    The word lines and rwl are not steps: a cell's current follows its word line's level
    as g(V) = I(V_wl)/I_cell (cell_current). So a line that conducts from t0 to t1
    counts as the time integral of g over it, and:
      t_rep_run  = integral of g(rwl) up to rbl's crossing of V_trip (t_trip): the
                   replica's effective time in the loop; rwl's effective start is
                   t_trip - t_rep_run
      t_lead     = the data word line's 50 % rise less rwl's (both from copies of one
                   row driver, so their edges' shapes and effective starts differ by it)
      W          = integral of g(wl) over the read: the word line's effective width
      t_d2s      = the word line's effective end (its effective start + W) less t_trip:
                   the fixed path from the detector's trip until the cell stops drawing
                   its bitline (the word lines end before sense enable, R15)
      t_hold     = iso's 50 % rise less the word line's effective end (R20's decay)
    """
    t = split_w["time"]
    if len(loop_w["time"]) != len(t) or np.max(np.abs(loop_w["time"] - t)) > 1e-15:
        raise SimError("model_loop.txt and split.txt do not share their time points")
    cycles = P.split().cycles
    try:
        reads = S.reads(split_w, cycles, vdd)
        wins = windows(t, split_w["v(clk)"], vdd, len(cycles))
    except WaveError as e:
        raise SimError(f"split: {e}") from e
    out = []
    for r in reads:
        n = r["cycle"]
        s, e = wins[n]
        addr = cycles[n].addr
        wl = loop_w.get(f"v(wl{addr})")
        if wl is None:
            raise SimError(f"split: word line {addr} not saved")
        sel = (t >= s) & (t <= e)
        ts = t[sel]

        def one(v, level, rising, what):
            x = crossings(ts, v[sel], level, rising=rising)
            if len(x) < 1:
                raise SimError(f"split, cycle {n}: {what} not seen")
            return float(x[0])

        t_rwl = one(loop_w["v(rwl)"], vdd / 2, True, "rwl's rise")
        t_wl = one(wl, vdd / 2, True, "the word line's rise")
        t_trip = one(loop_w["v(rbl)"], v_trip, False, "rbl at V_trip")
        t_iso = one(loop_w["v(iso)"], vdd / 2, True, "iso's rise")
        g_rwl = g_of[0](loop_w["v(rwl)"][sel])      # a replica cell reads a 0 on rbl
        before = ts <= t_trip
        t_rep_run = float(np.trapezoid(np.append(g_rwl[before], np.interp(t_trip, ts, g_rwl)),
                                       np.append(ts[before], t_trip)))
        width = float(np.trapezoid(g_of[r["bit"]](wl[sel]), ts))
        t_lead = t_wl - t_rwl
        t_off = (t_trip - t_rep_run) + t_lead + width
        out.append({"cycle": n, "bit": r["bit"], "split": r["split_sae"],
                    "latch": r["latch_iso"], "t_lead": t_lead, "t_d2s": t_off - t_trip,
                    "t_rep_run": t_rep_run, "width": width, "t_hold": t_iso - t_off,
                    "t_rwl50_to_trip": t_trip - t_rwl, "t_off": t_off, "t_iso": t_iso})
    for b in (0, 1):
        if not any(x["bit"] == b for x in out):
            raise SimError(f"split: no read of a {b}")
    return out


# ------------------------------------------------------------------ isolation lag

def isolation_lag(vdd, i_cell, reads, split_w):
    """dV_iso for each data value: what the latch nodes lack of the bitline split at
    iso's 50 % rise (R20), from a block run of a data column (16 cells, the drawn
    periphery, the dout latch) whose read line is drawn by a current source of I_cell
    for the read's effective word-line width W, after which sae and iso rise as they did
    in the split bench's read (their waveforms replayed, timed from the word line's
    effective end). Returned as a share of the bitline split at that moment: the lag
    follows the bitline's slope I_cell/C_bl (R20), so it scales with the split."""
    t = split_w["time"]
    t_start = 1.0e-9          # the current starts after precharge has ended (0.35 ns)
    edge = 10e-12
    body = ["Vdd vdd 0 {vdd}",
            "Vpre pre_n 0 PWL(0 0 0.3n 0 0.35n {vdd})   ; precharge on, then off"]
    probes, marks = [], {}
    for r in reads:
        b = r["bit"]
        src = "bl" if b == 0 else "blb"
        w_eff = r["width"]
        t_end = t_start + w_eff
        # the sae and iso edges: the split bench's, from 0.4 ns before the word line's
        # effective end to 0.3 ns after iso's rise, moved to this run's t_end
        shift = t_end - r["t_off"]
        sel = (t >= r["t_off"] - 0.4e-9) & (t <= r["t_iso"] + 0.3e-9)
        for net in ("sae", "iso"):
            v = split_w[f"v({net})"][sel]
            pts = " ".join(f"{a + shift:.6e} {x:.5f}" for a, x in zip(t[sel], v))
            body.append(f"V{net}{b} {net}{b} 0 PWL(0 {v[0]:.5f} {pts})")
        i = i_cell[b]
        body.append(f"I{b} {src}{b} 0 PWL(0 0 {t_start - edge / 2:.6e} 0 {t_start + edge / 2:.6e} {i:.6e} "
                    f"{t_end - edge / 2:.6e} {i:.6e} {t_end + edge / 2:.6e} 0)")
        body.append(core_ports(f"l{b}", bl=f"bl{b}", blb=f"blb{b}", pre_n="pre_n", sae=f"sae{b}",
                               iso=f"iso{b}", q=f"q{b}", qb=f"qb{b}", rbl="vdd"))
        body.append(f"Xdl{b} q{b} qb{b} sae{b} dout{b} vdd 0 dout_latch")
        for n in range(16):
            body.append(f"Xc{b}_{n} bl{b} blb{b} 0 vdd 0 0 bitcell")
            body.append(f".ic v(xc{b}_{n}.{'q' if n % 2 else 'qb'})={{vdd}}")
        probes += [f"v(bl{b})", f"v(blb{b})", f"v(q{b})", f"v(qb{b})", f"v(iso{b})"]
        marks[b] = r["t_iso"] + shift
    t_stop = max(marks.values()) + 0.2e-9
    body += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9", f"tran 5p {t_stop:.6e} 0 5p",
             "wrdata model_lag.txt " + " ".join(probes), ".endc", ".end"]
    simulate(deck("model_lag", "model: the latch nodes' lag behind the bitlines at iso's rise", body))
    w = wave("model_lag.txt", need=["time"] + probes)
    tt = w["time"]
    out = {}
    for b in marks:
        x = crossings(tt, w[f"v(iso{b})"], vdd / 2, rising=True)
        if len(x) != 1:
            raise SimError(f"model_lag: iso rises {len(x)} times in the read of a {b}")
        at = lambda v: float(np.interp(x[0], tt, v))  # noqa: E731
        hi, lo = ("blb", "bl") if b == 0 else ("bl", "blb")
        qhi, qlo = ("qb", "q") if b == 0 else ("q", "qb")
        split = at(w[f"v({hi}{b})"]) - at(w[f"v({lo}{b})"])
        latch = at(w[f"v({qhi}{b})"]) - at(w[f"v({qlo}{b})"])
        if not split > 0 or not latch > 0:
            raise SimError(f"model_lag: the read of a {b} split the wrong way "
                           f"({split * 1e3:.3g} mV on the bitlines, {latch * 1e3:.3g} mV latched)")
        out[b] = {"ratio": (split - latch) / split, "split": split, "latch": latch}
    return out
