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
                                       ("sae_pin.sp", P.sae_pin())])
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
