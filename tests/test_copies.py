"""ctrl's copies are the gates they copy (spice/ctrl.sp names this test beside each copy).

The dummy path holds a copy of in_latch's devices (each XM<name> as XMd<name>) and of
the predecoder's slowest path (the a0 complement inverter, the NAND3's lower devices and
its PMOS); ctrl's lead chain holds copies of the detector's last stage and of nf's gate at
0.3 scale (no device below the kit's 0.15 um). A size changed in one place and not the
other fails here, before any simulation.
"""

import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"
SCALE = 0.3
W_MIN = 0.15


def devices(name):
    """{instance: (model, w_um, l_um)} of a spice/ file's transistors."""
    out = {}
    for line in (SPICE / f"{name}.sp").read_text().splitlines():
        tok = line.split(";")[0].split()
        if not tok or not tok[0].startswith("XM"):
            continue
        kw = dict(t.split("=", 1) for t in tok[6:] if "=" in t)
        w = float(re.sub(r"u$", "", kw["w"]))
        l = float(re.sub(r"u$", "", kw["l"]))
        out[tok[0]] = (tok[5], w, l)
    return out


CTRL = devices("ctrl")


@pytest.mark.parametrize("inst", sorted(devices("in_latch")))
def test_dummy_path_copies_in_latch(inst):
    copied = "XMd" + inst[2:]
    assert copied in CTRL, f"ctrl has no copy {copied} of in_latch's {inst}"
    assert CTRL[copied] == devices("in_latch")[inst]


@pytest.mark.parametrize("copy, original", [
    ("XMdan", "XMa0n"), ("XMdap", "XMa0p"),        # the a0 complement inverter
    ("XMdnm", "XM0nm"), ("XMdnb", "XM0nb"),        # the NAND3's lower devices
    ("XMdpm", "XM0pm"), ("XMdpb", "XM0pb"),        # and its PMOS
])
def test_dummy_path_copies_the_predecoder(copy, original):
    assert CTRL[copy] == devices("predec2to4")[original]


def scaled(dev):
    model, w, l = dev
    return (model, max(round(SCALE * w, 3), W_MIN), l)


@pytest.mark.parametrize("copy, block, original", [
    ("XMl3p", "replica_det", "XMp3"), ("XMl3n", "replica_det", "XMn3"),
    ("XMlfc", "ctrl", "XMlc"), ("XMlfd", "ctrl", "XMld"),
    ("XMlfp", "ctrl", "XMlpc"), ("XMlfq", "ctrl", "XMlp3"),
])
def test_lead_chain_copies_at_scale(copy, block, original):
    model, w, l = CTRL[copy]
    want = scaled(devices(block)[original])
    assert (model, round(w, 3), l) == want


def test_rwl_dummy_load_stands_for_the_absent_cells():
    """rwl's dummy NMOS in ctrl is the two access gates of the 16 - k cells that a data
    word line carries and rwl does not (the bitcell's access devices' width each, at their
    length); k is replica_col's active cells."""
    text = (SPICE / "replica_col.sp").read_text()
    k = len(re.findall(r"^Xr\d+ rbl rwl ", text, flags=re.M))
    _, w_pg, l_pg = devices("bitcell")["XMpg1"]
    assert CTRL["XMrwd"][1] == pytest.approx((16 - k) * 2 * w_pg)
    assert CTRL["XMrwd"][2] == pytest.approx(l_pg)


@pytest.mark.parametrize("inst", ["XMpg1", "XMpg2", "XMpd1", "XMpd2", "XMpu1", "XMpu2"])
def test_replica_cell_has_the_bitcells_devices(inst):
    """spice/replica_cell.sp: the same six devices and sizes as the bitcell, so k replica
    cells draw rbl as k data cells would draw a bitline."""
    assert devices("replica_cell")[inst] == devices("bitcell")[inst]
