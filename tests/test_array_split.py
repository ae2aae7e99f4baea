"""The array split bench's figures (meas/array_split.py) on waveforms built here.

VDD = 1 V; the cycles of meas/pattern.py's array_split(): one idle cycle, then reads of
words 0, 15, 1, 14, ... at 5 ns. The clock at the pin rises at 3 + 5 n ns (linear 0.1 ns
edges, so its 50 % crossings fall on the edges' centres) and falls 2.5 ns later; the
record ends at 88 ns. In each read sae rises from t0 + 1.0 to t0 + 1.1 ns (50 % at
t0 + 1.05); every bitline starts at 1 V and, from t0 + 0.5 ns, the line that the stored
bit pulls (blb for a 1, bl for a 0) falls linearly to its level at t0 + 0.9 ns and holds
it to t0 + 2.0 ns, when it is restored by t0 + 2.4 ns. The high side holds 1 V. Each
cell's split is 0.120 V + 0.001 V x column, except in the cells named by each case; so
the mean over the 256 cells and their spread are known in closed form.
"""

import numpy as np
import pytest

from meas import array_split as A
from meas import pattern as P
from meas.wave import WaveError

VDD = 1.0
NS = 1e-9
SEQ = P.array_split()
CYCLES = SEQ.cycles
BITS = 16


def split_of(word, col, odd):
    """The split that a case gives a cell: the base pattern, or the case's own value."""
    return odd.get((word, col), 0.120 + 0.001 * col)


def build(odd=None, sae_rises=None, wrong_bits=()):
    """A waveform dict as read_wrdata gives it.

    odd: {(word, column): split in volts}. sae_rises: {cycle index: number of sae
    rises in that cycle} (default 1 in each read; a second one is a short pulse at
    t0 + 0.6 ns). wrong_bits: (cycle, bit) whose dout
    shows the complement of the stored bit.
    """
    odd = odd or {}
    sae_rises = sae_rises or {}
    knots = []
    for n in range(len(CYCLES)):
        t0 = SEQ.edge(n)
        knots += [t0 + dt for dt in (-0.05e-9, 0.05e-9, 0.5e-9, 0.6e-9, 0.7e-9, 0.75e-9,
                                     0.8e-9, 0.9e-9, 0.95e-9, 1.0e-9,
                                     1.1e-9, 1.2e-9, 1.3e-9, 1.4e-9, 2.0e-9, 2.4e-9,
                                     2.45e-9, 2.55e-9, 4.5e-9)]
    t = np.unique(np.concatenate(([0.0], knots, [SEQ.t_end])))
    t = t[t <= SEQ.t_end]
    clk = np.zeros_like(t)
    sae = np.zeros_like(t)
    bl = {b: np.ones_like(t) for b in range(BITS)}
    blb = {b: np.ones_like(t) for b in range(BITS)}
    dout = {b: np.zeros_like(t) for b in range(BITS)}
    held = {b: 0.0 for b in range(BITS)}
    for n, c in enumerate(CYCLES):
        t0 = SEQ.edge(n)
        clk = np.maximum(clk, np.interp(t, [t0 - 0.05e-9, t0 + 0.05e-9, t0 + 2.45e-9,
                                            t0 + 2.55e-9], [0, 1, 1, 0], left=0, right=0))
        if c.op != "R":
            continue
        rises = sae_rises.get(n, 1)
        if rises >= 1:
            sae = np.maximum(sae, np.interp(t, [t0 + 1.0e-9, t0 + 1.1e-9, t0 + 2.0e-9,
                                                t0 + 2.4e-9], [0, 1, 1, 0], left=0, right=0))
        if rises >= 2:
            sae = np.maximum(sae, np.interp(t, [t0 + 0.6e-9, t0 + 0.7e-9, t0 + 0.75e-9,
                                                t0 + 0.8e-9], [0, 1, 1, 0], left=0, right=0))
        for b in range(BITS):
            bit = (c.data >> b) & 1
            drop = np.interp(t, [t0 + 0.5e-9, t0 + 0.9e-9, t0 + 2.0e-9, t0 + 2.4e-9],
                             [0, split_of(c.addr, b, odd), split_of(c.addr, b, odd), 0],
                             left=0, right=0)
            if bit:
                blb[b] = blb[b] - drop
            else:
                bl[b] = bl[b] - drop
            shown = bit ^ ((n, b) in wrong_bits)
            # dout takes the read's value at sae's rise and holds it to the next read
            step = np.where(t >= t0 + 1.1e-9, 1.0, 0.0)
            dout[b] = dout[b] * (1 - step) + shown * step
            held[b] = shown
    w = {"time": t, "v(clk)": clk, "v(xdut.sae)": sae}
    for b in range(BITS):
        nb, nbb = A.bitline_names(b)
        w[nb], w[nbb] = bl[b], blb[b]
        w[f"v(dout{b})"] = dout[b]
    return w


def base_stats(odd):
    v = np.array([split_of(c.addr, b, odd) for c in CYCLES if c.op == "R" for b in range(BITS)])
    return v.mean(), v.std(ddof=1)


def test_pattern():
    # 1 idle cycle, 16 reads of distinct words; every column holds eight 0s and eight 1s
    assert [c.op for c in CYCLES] == ["-"] + ["R"] * 16
    reads = [c for c in CYCLES if c.op == "R"]
    assert sorted(c.addr for c in reads) == list(range(16))
    assert [c.addr for c in reads[:4]] == [0, 15, 1, 14]
    for b in range(BITS):
        assert sum((c.data >> b) & 1 for c in reads) == 8
    assert P.array_word(6) == 0x9696
    assert SEQ.period == pytest.approx(5e-9)


def test_known_answer():
    # word 6, column 11 (stored 0 there: bl pulled) at 63 mV; word 9, column 2 at 70 mV
    odd = {(6, 11): 0.063, (9, 2): 0.070}
    assert (P.array_word(6) >> 11) & 1 == 0
    f = A.figures(A.splits(build(odd), CYCLES, VDD), VDD)
    mean, sigma = base_stats(odd)
    assert f["split_mv"] == pytest.approx(63.0, abs=1e-6)
    assert f["split_pct_vdd"] == pytest.approx(6.3, abs=1e-6)
    assert (f["least_word"], f["least_column"]) == (6, 11)
    assert f["split_mean_mv"] == pytest.approx(mean * 1e3, abs=1e-6)
    assert f["split_sigma_mv"] == pytest.approx(sigma * 1e3, abs=1e-6)
    assert f["split_max_pct_vdd"] == pytest.approx(13.5, abs=1e-6)


def test_a_one_and_a_zero_are_signed_alike():
    # the least cell holding a 1 (blb pulled): word 6, column 12
    assert (P.array_word(6) >> 12) & 1 == 1
    f = A.figures(A.splits(build({(6, 12): 0.050}), CYCLES, VDD), VDD)
    assert f["split_mv"] == pytest.approx(50.0, abs=1e-6)
    assert (f["least_word"], f["least_column"]) == (6, 12)


def test_least_in_both_orders():
    # the same two low cells with their values swapped: the least follows its value
    a = A.figures(A.splits(build({(6, 11): 0.063, (9, 2): 0.070}), CYCLES, VDD), VDD)
    b = A.figures(A.splits(build({(6, 11): 0.070, (9, 2): 0.063}), CYCLES, VDD), VDD)
    assert a["split_mv"] == pytest.approx(b["split_mv"], abs=1e-9)
    assert (a["least_word"], a["least_column"]) == (6, 11)
    assert (b["least_word"], b["least_column"]) == (9, 2)
    # a read late in the pattern (word 8, the last) and the first (word 0)
    c = A.figures(A.splits(build({(8, 0): 0.040, (0, 15): 0.041}), CYCLES, VDD), VDD)
    d = A.figures(A.splits(build({(8, 0): 0.041, (0, 15): 0.040}), CYCLES, VDD), VDD)
    assert (c["least_word"], c["least_column"], c["split_mv"]) == (8, 0, pytest.approx(40.0))
    assert (d["least_word"], d["least_column"], d["split_mv"]) == (0, 15, pytest.approx(40.0))


def test_the_wrong_line_pulled_is_a_negative_split():
    # a cell that pulls the high side instead: printed as it is, below zero
    w = build()
    t = w["time"]
    n = next(k for k, c in enumerate(CYCLES) if c.op == "R" and c.addr == 3)
    t0 = SEQ.edge(n)
    col = 5
    bl, blb = A.bitline_names(col)
    # swap the two lines of that cell
    sel = (t > t0) & (t < t0 + 4.5e-9)
    w[bl][sel], w[blb][sel] = w[blb][sel].copy(), w[bl][sel].copy()
    f = A.figures(A.splits(w, CYCLES, VDD), VDD)
    assert f["split_mv"] == pytest.approx(-(120.0 + col), abs=1e-6)
    assert (f["least_word"], f["least_column"]) == (3, col)


def test_a_dead_array_gives_no_split():
    # no cell pulls anything (word lines never rise): every split is 0, the row's 80 mV fails
    w = build({(c.addr, b): 0.0 for c in CYCLES if c.op == "R" for b in range(BITS)})
    f = A.figures(A.splits(w, CYCLES, VDD), VDD)
    assert f["split_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("rises, why", [(0, "sae rose 0 times"), (2, "sae rose 2 times")])
def test_sae_not_once_is_refused(rises, why):
    n = next(k for k, c in enumerate(CYCLES) if c.op == "R" and c.addr == 14)
    with pytest.raises(WaveError, match=why):
        A.splits(build(sae_rises={n: rises}), CYCLES, VDD)


def write(path, w):
    names = list(w)
    rows = np.column_stack([w[k] for k in names])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for r in rows:
            f.write(" ".join(f"{x:.9e}" for x in r) + "\n")


def test_measure_counts_wrong_dout_bits(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    p = tmp_path / "array_split.txt"
    write(p, build())
    assert A.measure(str(p), CYCLES)["errors"] == 0
    write(p, build(wrong_bits={(3, 7), (16, 0)}))
    assert A.measure(str(p), CYCLES)["errors"] == 2


def test_truncated_and_garbled_are_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    p = tmp_path / "array_split.txt"
    write(p, build())
    lines = p.read_text().splitlines()
    # cut off after the fifth read: too few clock edges for the pattern
    cut = [ln for ln in lines[1:] if float(ln.split()[0]) < SEQ.edge(6)]
    p.write_text("\n".join([lines[0]] + cut) + "\n")
    with pytest.raises(WaveError, match="rising clock edges"):
        A.measure(str(p), CYCLES)
    p.write_text("\n".join(lines[:40] + [lines[40].replace("e", "x", 1)] + lines[41:]) + "\n")
    with pytest.raises(WaveError, match="not a number"):
        A.measure(str(p), CYCLES)
    # a bitline missing from the record
    w = build()
    del w["v(xdut.xarr.blb9)"]
    write(p, w)
    with pytest.raises(WaveError, match="missing"):
        A.measure(str(p), CYCLES)


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "array_split.txt", build({(6, 11): 0.063}))
    assert A.main() == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(out) == {"split_mv", "split_pct_vdd", "least_word", "least_column",
                        "split_mean_mv", "split_sigma_mv", "split_max_pct_vdd", "errors"}
    assert float(out["split_mv"]) == pytest.approx(63.0)
    assert (out["least_word"], out["least_column"], out["errors"]) == ("6", "11", "0")


def test_main_prints_nothing_without_a_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert A.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ERROR" in captured.err
