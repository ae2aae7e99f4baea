"""The generated decks (bench/gen_decks.py): committed as the generator writes them, the
clock where meas/pattern.py puts it, and the flattening on a small known hierarchy
(tests/cases/flat_small.sp, flat_bad_ports.sp)."""

import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import gen_decks as G  # noqa: E402

from meas import pattern as P  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def test_committed_decks_are_what_the_generator_writes():
    for name, text in G.decks().items():
        with open(os.path.join(ROOT, "bench", name)) as f:
            assert f.read() == text, f"bench/{name} is stale: run `make decks`"


@pytest.mark.parametrize("deck, seq", [("macro.sp", P.macro()), ("split.sp", P.split()),
                                       ("sae_pin.sp", P.sae_pin()),
                                       ("array_split.sp", P.array_split())])
def test_clock_edges_are_the_patterns(deck, seq):
    with open(os.path.join(ROOT, "bench", deck)) as f:
        line = next(ln for ln in f if ln.startswith("Vclk "))
    m = re.search(r"PULSE\(0 \{vdd\} (\S+)n (\S+)n (\S+)n (\S+)n (\S+)n (\d+)\)", line)
    td, tr, tf, pw, per = (float(x) * 1e-9 for x in m.groups()[:5])
    n = int(m.group(6))
    assert n == len(seq.cycles)
    assert per == pytest.approx(seq.period)
    for k in range(n):  # 50 % of each rising edge, and of each fall half a period later
        assert td + tr / 2 + k * per == pytest.approx(seq.edge(k), abs=1e-15)
        assert td + tr + pw + tf / 2 + k * per == pytest.approx(seq.edge(k) + seq.period / 2,
                                                                abs=1e-15)


def small(leaves):
    return G.Design(G.read_subckts(os.path.join(CASES, "flat_small.sp")), leaves)


def test_flatten_names_and_supplies():
    flat = G.flat_macro(small(["inv", "cap"]), {"in": "a", "out": "y", "vdd": "vdd", "vss": "0"},
                        top="top")
    got = {x.path: (x.cell, x.nets) for x in flat.leaves}
    assert got == {
        "xdut.xm.xi1": ("inv", ["a", "xdut.xm.m", "vdd_inv", "0"]),
        "xdut.xm.xi2": ("inv", ["xdut.xm.m", "y", "vdd_inv", "0"]),
        "xdut.xm.xc": ("cap", ["xdut.xm.m", "0"]),
    }
    els = {x.path: x.nets for x in flat.elements}
    assert els == {"c.xdut.xm.cw": ["xdut.xm.m", "0"], "c.xdut.cv": ["vdd_top", "0"]}
    # cap draws nothing from vdd: no branch; top's own C on vdd gets one
    assert flat.kinds == ["inv", "top"]


def test_flatten_refuses_a_leaf_it_does_not_know():
    with pytest.raises(G.GenError, match="cap_cmim"):
        G.flat_macro(small(["inv"]), {"in": "a", "out": "y", "vdd": "vdd", "vss": "0"}, top="top")


def test_flatten_refuses_a_wrong_port_count():
    d = G.Design(G.read_subckts(os.path.join(CASES, "flat_bad_ports.sp")), ["inv", "cap"])
    with pytest.raises(G.GenError, match="ports"):
        G.flat_macro(d, {"in": "a", "out": "y", "vdd": "vdd", "vss": "0"}, top="top")


def cosim_bits(vector):
    """{port of inval_bist: [bit of `vector`, ...]} from bench/march_cosim.sv's instance."""
    with open(os.path.join(ROOT, "bench", "march_cosim.sv")) as f:
        text = f.read()
    found = {}
    for port, hi, lo in re.findall(rf"\.(\w+)\s*\(\s*{vector}\[(\d+)(?::(\d+))?\]\s*\)", text):
        hi = int(hi)
        lo = hi if lo == "" else int(lo)
        found[port] = list(range(hi, lo - 1, -1))
    return found


def bridge_nodes(deck, name):
    """The node lists of one XSPICE instance line (with its '+' lines) of a deck."""
    with open(os.path.join(ROOT, "bench", deck)) as f:
        lines = f.read().split("\n")
    start = next(k for k, ln in enumerate(lines) if ln.startswith(name + " "))
    text = lines[start]
    for ln in lines[start + 1:]:
        if not ln.startswith("+"):
            break
        text += " " + ln[1:]
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", text)]


@pytest.mark.parametrize("deck", ["march.sp", "march_words.sp"])
def test_march_decks_take_the_shared_bridges_and_keep_their_cosim_model(deck):
    """Both march decks include bench/march_dut.sp (the bridges and instances) and each keeps
    its own d_cosim .model line, the line whose path signoff points at the run's copy."""
    with open(os.path.join(ROOT, "bench", deck)) as f:
        lines = f.read().split("\n")
    assert any(ln.startswith(".include bench/march_dut.sp") for ln in lines)
    assert sum(1 for ln in lines if ln.startswith(".model bist d_cosim")) == 1


def test_march_deck_refuses_a_cosim_delay_within_the_step_cap(monkeypatch):
    """d_cosim's output delay must exceed the step cap (notes/failures.md: a shorter one
    made d_cosim cut steps back and stopped Icarus on a time reversal)."""
    monkeypatch.setattr(G, "COSIM_DELAY", G.MACRO_STEP_CAP)
    with pytest.raises(G.GenError, match="step cap"):
        G.march_deck("march")


def test_march_bridges_follow_the_cosim_wrapper():
    """Each node of the march decks' d_cosim instance sits on the bit of the wrapper's vector
    that carries that pin: d_cosim lists a vector most significant bit first, so a swapped or
    shifted bit (a dout on the wrong compare, an address bit reversed) fails here."""
    deck = "march_dut.sp"
    ins, outs = bridge_nodes(deck, "Abist")
    for vector, nodes in (("i", ins), ("o", outs)):
        bits = cosim_bits(vector)
        width = 1 + max(b for v in bits.values() for b in v)
        assert len(nodes) == width
        for port, where in bits.items():
            names = {"bist_done": ["d_done"], "bist_pass": ["d_pass"]}.get(port)
            if names is None:
                names = ([f"d_{port}{k}" for k in range(len(where) - 1, -1, -1)]
                         if len(where) > 1 else [f"d_{port}"])
            assert [nodes[width - 1 - b] for b in where] == names, port
    # the input bridge takes each analog pin to its own digital node
    analog, digital = bridge_nodes(deck, "Ain")
    assert digital == [f"d_{n}" for n in analog]
