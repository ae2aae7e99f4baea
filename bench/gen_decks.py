"""Writes the macro-level decks and the two netlists that they include.

    bench/macro.sp       whole macro, 32 cycles at 10 ns (meas/pattern.py: macro)
    bench/array_split.sp whole macro, every word read once at 5 ns (meas/pattern.py: array_split)
    bench/standby.sp     whole macro idle, current of the macro's vdd
    bench/split.sp       short read path: a 0 and a 1 read at 5 ns (meas/pattern.py: split)
    bench/sae_pin.sp     short read path: reads with sae_tst high (meas/pattern.py: sae_pin)
    bench/inval_flat.sp  the macro flattened to its leaf cells, .included by macro and standby
    bench/read_path.sp   the short read path, .included by split and sae_pin

All six are generated files, committed with this generator. Run `make decks` (or
`python3 bench/gen_decks.py`) after changing meas/pattern.py, this file, or the
instances, ports or wire capacitors of a parent in spice/; a leaf block's devices need
no new decks, since signoff supplies the leaf cells by name. tests/test_decks.py fails
while a committed deck differs from what this generator writes.

Netlists are read, not copied by hand. The port lists of periph, column, inval_macro and
the leaf cells come from the .subckt lines in spice/; the decks connect a port to the
bench net of the same name (vss to 0, and column 0's din and dout to din0 and dout0), and
refuse a port that no source drives and no other block shares.

Flattening (inval_flat.sp): spice/inval_macro.sp is read down through the parents that
it .includes (periph, array, column, row_dec, replica_col, ... as the files say) to the
leaf cells, which are the cells of signoff/inval.toml's [library]. Each leaf instance is
written with the name that ngspice gives it inside `Xdut ... inval_macro`
(Xdut.xper.xctrl), and each net inside the macro with ngspice's hierarchical name
(xdut.xper.wl_en), so every probe (v(xdut.wl0), v(xdut.xarr.xcol3.bl)) and every
initial condition is what it was through the parents. The parents' own elements (their
wire C) stay on their nets. Each leaf kind gets its own supply net, fed from the macro's
vdd through a 0 V source (Vdd_ctrl vdd_ctrl vdd 0), so i(Vdd_<kind>) is that kind's
current and the shares add up to i(Vdd); the macro's Vdd feeds nothing else. A share is
what a kind draws through its own supply pins: the charge that a read takes off the
bitlines, and the cells' leakage through their access devices, are drawn by precharge.
A kind with no vdd pin (a capacitor) gets no branch; a parent's own element on vdd,
should one appear, gets the parent's name as its kind.

Checked on the schematic netlists of the first repaired read path (before the array footer), mean models, against the
hierarchical decks that these replaced (`Xdut ... inval_macro`, the clock as one PWL,
one PWL a pin, 4-cell .ic lines), each pair of runs on the same spice/:
  - signoff sim signoff/inval.toml macro --corner tt --samples 0, hierarchical against
    flattened: errors 0 and 0, access_ns 1.2851 and 1.28511, read_energy_pj 1.99788
    and 1.99781 (0.004 %); the flattened run's shares add up to 1.99781 pJ.
  - standby at tt, 1.32 V, 85 C (the row's supply and temperature): leak_na_per_bit
    0.61062 and 0.61062; the shares add up to the 156.32 nA of the macro.
  - split at tt: split_mv 507.5 before and after.
  - sae_pin at tt: early_errors 1 before and after.
  - ngspice's own expansion (`listing expand`, the kit's devices stubbed) of the
    hierarchical and the flattened standby deck: the same 7,996 elements, each with the
    same name and nets once vdd_<kind> is read as vdd; and again once cdev had joined
    the leaf cells (8,146 elements).

Every input reaches the macro from a source through a kit buffer on its own supply
(vddio); every dout drives an sg13g2_dfrbp_1 D input plus 10 fF of wire, also on vddio.
"""

import os
import sys
import tomllib
from dataclasses import dataclass, field

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
from meas import pattern as P  # noqa: E402

CONFIG = "signoff/inval.toml"
TOP_FILE = "spice/inval_macro.sp"
TOP = "inval_macro"
BITS = 16
SUPPLY = "vdd"  # the macro's supply net in the benches

PIN_NAMES = ["en", "we", "a3", "a2", "a1", "a0"] + [f"din{i}" for i in range(BITS)] + ["sae_tst"]


class GenError(Exception):
    """A netlist that the generator cannot read or connect."""


# ---------------------------------------------------------------- reading netlists

@dataclass
class Subckt:
    name: str
    ports: list
    file: str
    body: list = field(default_factory=list)  # token lists, one an element line
    params: list = field(default_factory=list)  # a leaf's own parameters (a parent has none)


def logical_lines(path):
    """The lines of a SPICE file with comments stripped and '+' continuations joined."""
    try:
        with open(path) as f:
            raw = f.read().splitlines()
    except OSError as e:
        raise GenError(f"cannot read {path}: {e}") from e
    out = []
    for n, line in enumerate(raw, start=1):
        if line.lstrip().startswith("*"):
            continue
        line = line.split(";", 1)[0]
        for mark in (" $", "\t$"):
            line = line.split(mark, 1)[0]
        line = line.strip()
        if not line:
            continue
        if line.startswith("+"):
            if not out:
                raise GenError(f"{path}:{n}: a continuation line before any line")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((n, line))
    return out


def read_subckts(path, found=None, seen=None):
    """Every .subckt of `path` and of the files it .includes (relative to the file)."""
    found = {} if found is None else found
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        return found
    seen.add(real)
    cur = None
    for n, line in logical_lines(path):
        tok = line.split()
        key = tok[0].lower()
        if key in (".include", ".inc"):
            if len(tok) != 2:
                raise GenError(f"{path}:{n}: unreadable include: {line}")
            read_subckts(os.path.join(os.path.dirname(path), tok[1].strip("'\"")), found, seen)
        elif key == ".subckt":
            if cur is not None:
                raise GenError(f"{path}:{n}: .subckt inside .subckt {cur.name}")
            name = tok[1].lower()
            if name in found and os.path.realpath(found[name].file) != real:
                raise GenError(f"{path}:{n}: subckt {name} also defined in {found[name].file}")
            params = [t for t in tok[2:] if "=" in t or t.lower() == "params:"]
            cur = Subckt(name, [p.lower() for p in tok[2:] if p not in params], path,
                         params=params)
        elif key == ".ends":
            if cur is None:
                raise GenError(f"{path}:{n}: .ends without .subckt")
            found[cur.name] = cur
            cur = None
        elif cur is None:
            raise GenError(f"{path}:{n}: a line outside any subckt: {line}")
        else:
            cur.body.append(tok)
    if cur is not None:
        raise GenError(f"{path}: subckt {cur.name} has no .ends")
    return found


def library_cells(root=ROOT):
    """The leaf cells and their schematic pattern from signoff/inval.toml's [library]."""
    try:
        with open(os.path.join(root, CONFIG), "rb") as f:
            lib = tomllib.load(f)["library"]
        return [c.lower() for c in lib["cells"]], lib["schematic"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as e:
        raise GenError(f"{CONFIG}: no [library] cells and schematic: {e}") from e


@dataclass
class Design:
    subckts: dict   # name -> Subckt: the parents below inval_macro and the leaf cells
    leaves: list    # leaf cell names, in the order of signoff/inval.toml


def read_design(root=ROOT):
    cells, schematic = library_cells(root)
    subckts = read_subckts(os.path.join(root, TOP_FILE))
    for c in cells:
        read_subckts(os.path.join(root, schematic.format(cell=c)), subckts)
        if c not in subckts:
            raise GenError(f"leaf cell {c}: no .subckt {c} in {schematic.format(cell=c)}")
    for name in ("periph", "column", "col_periph", "inval_core", TOP):
        if name not in subckts:
            raise GenError(f"no .subckt {name} under {TOP_FILE}")
    return Design(subckts, cells)


def ports(design, name):
    return design.subckts[name].ports


def instance(name, sub_ports, subckt, net_of):
    """An X line, as netlist lines: each port connected to net_of(port)."""
    return wrap_line([name, *(net_of(p) for p in sub_ports), subckt])


def same_name(extra=None):
    """Port to bench net: the same name, vss to 0, and the names in `extra`."""
    extra = extra or {}

    def net_of(p):
        if p in extra:
            return extra[p]
        return "0" if p == "vss" else p
    return net_of


# ---------------------------------------------------------------- flattening

@dataclass
class Leaf:
    path: str       # ngspice's name of the instance, lower case: xdut.xper.xctrl
    cell: str
    nets: list
    params: list
    parent: str     # path of the parent instance
    parent_cell: str


@dataclass
class Element:
    path: str       # ngspice's name: c.xdut.xper.xrep.crwl
    nets: list
    rest: list
    parent: str
    parent_cell: str


def flatten(design, cell, path, conn):
    """Leaf instances and parents' own elements below `cell`, instantiated as `path`.

    conn: the cell's port -> net at the level above. Nets inside get path.net; 0 and
    gnd are ground, as in ngspice.
    """
    sub = design.subckts[cell]

    def net(n):
        n = n.lower()
        if n in conn:
            return conn[n]
        if n in ("0", "gnd"):
            return "0"
        return f"{path}.{n}"

    out = []
    for tok in sub.body:
        kind = tok[0][0].lower()
        if kind == "x":
            args = [t for t in tok[1:] if "=" not in t]
            params = [t for t in tok[1:] if "=" in t]
            if len(args) < 2:
                raise GenError(f"{sub.file}: unreadable instance: {' '.join(tok)}")
            child, nodes = args[-1].lower(), args[:-1]
            cpath = f"{path}.{tok[0].lower()}"
            if child not in design.subckts:
                raise GenError(f"{sub.file}: {tok[0]} in {cell} instantiates {child}, which is "
                               f"neither a subckt under {TOP_FILE} nor a cell of {CONFIG}"
                               f" (is {cell} a leaf missing from [library] cells?)")
            cports = design.subckts[child].ports
            if len(nodes) != len(cports):
                raise GenError(f"{sub.file}: {tok[0]} gives {len(nodes)} nets to {child}'s "
                               f"{len(cports)} ports")
            if child not in design.leaves and design.subckts[child].params:
                raise GenError(f"{design.subckts[child].file}: parameters of a parent ({child}) "
                               "are not handled")
            if child in design.leaves:
                out.append(Leaf(cpath, child, [net(n) for n in nodes], params, path, cell))
            else:
                if params:
                    raise GenError(f"{sub.file}: {tok[0]}: parameters given to a parent are "
                                   "not handled")
                out += flatten(design, child, cpath, dict(zip(cports, (net(n) for n in nodes))))
        elif kind in "crl" and cell not in design.leaves:
            if len(tok) < 4:
                raise GenError(f"{sub.file}: unreadable element: {' '.join(tok)}")
            out.append(Element(f"{kind}.{path}.{tok[0].lower()}", [net(tok[1]), net(tok[2])],
                               tok[3:], path, cell))
        else:
            raise GenError(f"{sub.file}: parent {cell} holds {tok[0]}: a parent holds "
                           "instances and wire C, R or L only")
    return out


@dataclass
class Flat:
    items: list     # leaves and elements in the order of the netlists
    leaves: list
    elements: list
    kinds: list     # supply kinds in order: leaf cells as in inval.toml, then any parent
    nets: set       # every net of the flattened netlist


def flat_macro(design, top_nets, top=TOP):
    """`top` instantiated as Xdut on `top_nets` (its port -> bench net), flattened, every
    connection to the bench's vdd moved to its kind's own supply net."""
    items = flatten(design, top, "xdut", top_nets)
    leaves = [x for x in items if isinstance(x, Leaf)]
    elements = [x for x in items if isinstance(x, Element)]
    # a kind with no connection to vdd (a capacitor, say) draws nothing from it: no branch
    kinds = [c for c in design.leaves if any(x.cell == c and SUPPLY in x.nets for x in leaves)]
    for x in leaves:
        x.nets = [f"{SUPPLY}_{x.cell}" if n == SUPPLY else n for n in x.nets]
    for x in elements:
        if SUPPLY in x.nets:
            if x.parent_cell not in kinds:
                kinds.append(x.parent_cell)
            x.nets = [f"{SUPPLY}_{x.parent_cell}" if n == SUPPLY else n for n in x.nets]
    nets = {n for x in leaves + elements for n in x.nets}
    return Flat(items, leaves, elements, kinds, nets)


def macro_nets(design):
    """inval_macro's ports as bench nets: supplies, the pins the sources drive, douts."""
    known = {"vdd", "vss", "clk", *PIN_NAMES, *(f"dout{i}" for i in range(BITS))}
    unknown = [p for p in ports(design, TOP) if p not in known]
    if unknown:
        raise GenError(f"inval_macro ports {unknown}: no source drives them and no load takes "
                       "them in the benches (bench/gen_decks.py, meas/pattern.py)")
    net_of = same_name()
    return {p: net_of(p) for p in ports(design, TOP)}


def flat_netlist(design):
    """bench/inval_flat.sp."""
    top = macro_nets(design)
    flat = flat_macro(design, top)
    lines = ["* inval_flat: the INVAL macro (spice/inval_macro.sp) flattened to its leaf cells, for",
             "* the macro and standby benches.",
             "* Generated by bench/gen_decks.py from spice/ and signoff/inval.toml's cells: edit those,",
             "* not this file.",
             "* Names are ngspice's own: the instance Xdut.xper.xctrl and the net xdut.xper.wl_en are",
             "* what `Xdut ... inval_macro` gives, so probes and initial conditions keep their names.",
             "* Each leaf kind has its own supply net fed from the macro's vdd through a 0 V source:",
             "* i(Vdd_<kind>) is that kind's current, and the kinds' currents add up to i(Vdd).",
             "* The including deck gives vdd, 0 and the macro's pins, by their port names."]
    lines.append("* one supply branch a leaf kind")
    for k in flat.kinds:
        count = sum(1 for x in flat.leaves if x.cell == k)
        what = f"{count} instance{'s' if count > 1 else ''}" if count else "the parent's own elements"
        lines.append(f"{supply_source(k)} {SUPPLY}_{k} {SUPPLY} 0   ; {k}: {what}")
    parent = None
    for x in flat.items:
        if x.parent != parent:
            parent = x.parent
            lines.append(f"* {parent} ({x.parent_cell})")
        if isinstance(x, Leaf):
            lines += wrap_line(["X" + x.path[1:], *x.nets, *x.params, x.cell])
        else:
            lines += wrap_line([x.path, *x.nets, *x.rest])
    return lines, flat


def supply_source(kind):
    """The 0 V source that feeds a kind's supply net: Vdd_ctrl."""
    return f"Vdd_{kind}"


def wrap_line(words, width=100):
    """A netlist line of `words`, continued on '+' lines of at most about `width`."""
    out, line = [], words[0]
    for w in words[1:]:
        if len(line) + len(w) + 1 > width:
            out.append(line)
            line = "+"
        line += " " + w
    return out + [line]


# ---------------------------------------------------------------- sources

def ns(t):
    """A time in ns as a deck writes it: 19.0n, 2.95n, 0."""
    if t == 0:
        return "0"
    s = f"{t * 1e9:.4f}".rstrip("0")
    return (s + "0" if s.endswith(".") else s) + "n"


def level(v):
    return "{vdd}" if v else "0"


def pin_levels(cycles):
    """Level of every input pin in each cycle."""
    pins = {"en": [], "we": [], "sae_tst": []}
    pins.update({f"a{i}": [] for i in range(4)})
    pins.update({f"din{i}": [] for i in range(BITS)})
    for c in cycles:
        pins["en"].append(c.en)
        pins["we"].append(c.we)
        pins["sae_tst"].append(c.sae_tst)
        for i in range(4):
            pins[f"a{i}"].append((c.addr >> i) & 1)
        for i in range(BITS):
            pins[f"din{i}"].append((c.data >> i) & 1 if c.op == "W" else 0)
    return pins


def describe(c):
    """A cycle as the decks' comments give it."""
    if c.op == "-":
        return "idle (en=0)"
    s = f"{c.op} a={c.addr} d=0x{c.data:04x}"
    return s + (" sae_tst=1" if c.sae_tst else "")


def note(pin, c):
    """What a change of `pin` into cycle c stands for, for the PWL line's comment."""
    if pin.startswith("din"):
        return f"d=0x{c.data:04x}" if c.op == "W" else "d=0 (no write)"
    if pin.startswith("a"):
        return f"a={c.addr}"
    if pin == "en":
        return "en=1" if c.en else "en=0 (idle)"
    if pin == "we":
        return "we=1 (write)" if c.we else "we=0"
    return f"{pin}={getattr(c, pin)}"


def pwl_source(name, node, levels, t_change, t_end, notes):
    """A source for a 0/1 level list, level k from t_change[k] on, ramps of P.EDGE: a DC
    line when it never changes, else a PWL with one change a '+' line."""
    if all(v == levels[0] for v in levels):
        return [f"{name} {node} 0 {level(levels[0])}   ; {'high' if levels[0] else 'low'} throughout"]
    out = [f"{name} {node} 0 PWL(0 {level(levels[0])}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            tc = t_change[k]
            pts = f"{ns(tc):>8} {level(levels[k - 1]):<5} {ns(tc + P.EDGE):>8} {level(levels[k]):<5}"
            out.append(f"+ {pts}   ; cycle {k:2d}: {notes[k]}")
    out.append(f"+ {ns(t_end):>8} {level(levels[-1])})")
    return out


def clock_source(seq):
    """The clock: one PULSE, rising edge of cycle n centred on seq.edge(n), 50 % duty."""
    td = seq.edge(0) - P.EDGE / 2
    pw = seq.period / 2 - P.EDGE
    n = len(seq.cycles)
    return ["* clock: one pulse a cycle, 50 % duty; a buf_4 drives the macro's clock pin (about",
            "* 20 fF of gates)",
            f"Vclk clk_s 0 PULSE(0 {{vdd}} {ns(td)} {ns(P.EDGE)} {ns(P.EDGE)} {ns(pw)} "
            f"{ns(seq.period)} {n})",
            "Xbclk clk clk_s vddio 0 sg13g2_buf_4"]


def span(pins):
    """din0..din15 for a run of consecutive bits, else the names."""
    bits = [int(p[3:]) for p in pins]
    if bits == list(range(bits[0], bits[0] + len(bits))):
        return f"din{bits[0]}..din{bits[-1]}"
    return ", ".join(pins)


def sources(seq, pins_used, name):
    """The cycle list, the clock and one source a pin (din bits alike share one), each
    through a kit buffer."""
    cycles = seq.cycles
    t_change = [seq.edge(n) - P.SETUP_SHARE * seq.period for n in range(len(cycles))]
    lv = pin_levels(cycles)
    out = [f"* cycles (meas/pattern.py: {name}), {seq.period * 1e9:g} ns each, the first rising "
           f"edge at {seq.edge(0) * 1e9:g} ns"]
    out += [f"* cycle {n:2d}: {describe(c)}" for n, c in enumerate(cycles)]
    out += clock_source(seq)
    out.append(f"* inputs: change {P.SETUP_SHARE * seq.period * 1e9:g} ns before each rising edge, "
               "through buf_1 (real edges and impedance)")
    dins = [p for p in pins_used if p.startswith("din")]
    groups = {}
    for p in dins:
        groups.setdefault(tuple(lv[p]), []).append(p)
    for p in pins_used:
        notes = [note(p, c) for c in cycles]
        if p.startswith("din"):
            group = groups[tuple(lv[p])]
            if p != group[0]:
                continue
            if len(group) > 1:
                src = "din_s" if len(group) == len(dins) else f"{p}_s"
                out.append(f"* {span(group)}: alike in every cycle of this pattern, one source, "
                           "a buffer each")
                out += pwl_source(f"V{src[:-2]}", src, lv[p], t_change, seq.t_end, notes)
                out += [f"Xb{q} {q} {src} vddio 0 sg13g2_buf_1" for q in group]
                continue
        out += pwl_source(f"V{p}", f"{p}_s", lv[p], t_change, seq.t_end, notes)
        out.append(f"Xb{p} {p} {p}_s vddio 0 sg13g2_buf_1")
    return out


# ---------------------------------------------------------------- pieces of the decks

def run_line(bench):
    return f"* Run: signoff sim {CONFIG} {bench} --corner tt (--samples 0: the mean models alone)"


def header(title, what, bench):
    return [f"* {title}",
            "* Generated by bench/gen_decks.py from meas/pattern.py and spice/: edit those, not this",
            "* file.",
            *[f"* {ln}" for ln in what],
            run_line(bench)]


def dout_loads(nets):
    out = ["* next stage: an sg13g2 flip-flop D input (clock held low) and 10 fF of wire"]
    for k, n in enumerate(nets):
        out.append(f"Xff{k} ffq{k} ffqn{k} 0 {n} vddio vddio 0 sg13g2_dfrbp_1")
        out.append(f"Cw{k} {n} 0 10f")
    return out


def cell_ic(cell, bit):
    """A cell's power-up state: only its high node is set (q for a 1, qb for a 0). The low
    node then sits on the array source through its pull-down, and the operating point
    finds the source's settled standby level (setting the low node to 0 would clamp the
    source to vss)."""
    return f".ic v({cell}.{'q' if bit else 'qb'})={{vdd}}"


def cell_ics(flat, word_of_row, design):
    """Initial contents of every cell of the macro (a power-up state), one cell a line.

    Without them the operating point leaves the symmetric cells balanced at mid-supply,
    and on the mean models nothing ever tips them: the array would draw about 1 mA.
    """
    cells = {x.path for x in flat.leaves if x.cell == "bitcell"}
    inner = {t.lower() for tok in design.subckts["bitcell"].body for t in tok[1:]}
    if not {"q", "qb"} <= inner:
        raise GenError("bitcell has no nodes q and qb for the initial conditions")
    out = ["* power-up contents of the 256 cells (initial conditions; meas/pattern.py)"]
    for r in range(16):
        w = word_of_row(r)
        out.append(f"* row {r}: 0x{w:04x}")
        for c in range(BITS):
            cell = f"xdut.xarr.xcol{c}.xc{r}"
            if cell not in cells:
                raise GenError(f"no bitcell {cell} in the flattened macro for the initial conditions")
            bit = (w >> c) & 1
            out.append(cell_ic(cell, bit))
    if len(cells) != 16 * BITS:
        raise GenError(f"{len(cells)} bitcells in the flattened macro, not {16 * BITS}")
    return out + standby_ic("xdut.xper.")


def standby_ic(prefix):
    """The captured en at 0: the power-up state is standby (array footer off, nothing
    enabled). Without it the operating point may leave the en capture holding 1, and the
    first cycle starts from an access state with the array source at vss."""
    return ["* power-up: standby (the en capture holds 0)", f".ic v({prefix}qen)=0"]


def check_probes(flat, probes):
    """Every v(...) probe of a flattened deck is a net of the flattened macro or a pin."""
    for p in probes:
        if p.startswith("v(xdut.") and p[2:-1] not in flat.nets:
            raise GenError(f"probe {p}: no such net in the flattened macro")


# The operating point's direct Newton solve failed in every macro, split, sae_pin and
# march run of run V (each logs "Starting dynamic gmin stepping"); noopiter goes to gmin
# stepping at once, the path those runs took, without the failed attempt (the macro at
# tt: the same operating point at every node, 32.7 s of analysis against 39.7 s; the
# split at tt: the same figures)
NOOPITER = ["* the operating point: straight to gmin stepping, where the direct solve ends up",
            "option noopiter"]


# the macro-sized decks' step cap (march, march_words)
MACRO_STEP_CAP = "200p"
# the macro bench's: 100 ps, with the deck's abstol (macro_deck), runs all 15 runs of the
# sign-off with 0 errors; with a 200 ps cap mismatch runs stopped with 'timestep too
# small' as a read's latches resolved (the cases and tries: notes/failures.md)
MACRO_BENCH_CAP = "100p"
# the array split bench's: as the split bench's (bench/split.sp says why). Copies of this
# deck cut to its first three reads (sf, mismatch sample 1; the 48 cells' mean and least
# split): a 10 ps cap 128.5 and 99.4 mV, 20 ps 127.3 and 98.0 mV, 200 ps 114.3 and 77.8 mV,
# method=trap with a 200 or 100 ps cap 105.5 and 54.3, 121.5 and 85.2 mV; newtrunc changed
# nothing. With a 200 ps cap sense enable came 25-30 ps later and the split fell most
# in the weakest cells: the loop's gates, not the bitlines, need the short steps
ARRAY_STEP_CAP = "20p"


def control(t_end, saves, wr_file, max_step=None, settings=(), after=()):
    """The .control block; max_step caps ngspice's time step (a regenerating latch on a
    step of several hundred ps can stop a mismatch sample with 'timestep too small');
    settings go before the run, after between the waveform's writing and the end."""
    tran = f"tran 200p {ns(t_end)}" + (f" 0 {max_step}" if max_step else "")
    return [".control",
            "set num_threads=1",
            *settings,
            *NOOPITER,
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=7",
            *save_lines(saves),
            tran,
            "* one line: ngspice lowers the case of a continued line, and the posts read the names",
            f"wrdata {wr_file} {' '.join(saves)}",
            *after,
            ".endc",
            ".end"]


def save_lines(vectors, width=90):
    """`save` commands of at most about `width` characters (ngspice adds them up)."""
    out, line = [], "save"
    for v in vectors:
        if len(line) + len(v) + 1 > width and line != "save":
            out.append(line)
            line = "save"
        line += " " + v
    return out + [line]


# ---------------------------------------------------------------- the decks

def whole_macro(design, flat, seq, name, word_of_row):
    """What the macro and array split decks share: the flattened macro, its supplies, a
    source a pin through its kit buffer, the next stage on every dout, and the cells'
    power-up contents (word_of_row)."""
    return ([".include bench/inval_flat.sp", ".include sg13g2_stdcell.spice",
             "Vdd vdd 0 {vdd}   ; the macro's supply alone: it feeds the kinds' branches",
             "Vio vddio 0 {vdd}   ; drivers and loads"]
            + sources(seq, [p for p in PIN_NAMES if p in ports(design, TOP)], name)
            + dout_loads([f"dout{i}" for i in range(BITS)])
            + cell_ics(flat, word_of_row, design))


def macro_deck(design, flat):
    seq = P.macro()
    wls = [f"v(xdut.wl{r})" for r in range(16)]
    kinds = [f"i({supply_source(k)})" for k in flat.kinds]
    saves = ["v(clk)", "i(Vdd)", "v(xdut.sae)"] + [f"v(dout{i})" for i in range(BITS)] + wls + kinds
    check_probes(flat, saves)
    lines = header("macro: whole INVAL macro on transistors, 32 cycles at 10 ns after one idle cycle.",
                   ["Every word written and read once (meas/pattern.py: macro). The post step",
                    "meas/macro.py prints errors, access_ns, read_energy_pj and each leaf kind's share",
                    "e_<kind>_pj, and the review checks r1_sae_early, r2_wl_pulse_errors and",
                    "r3_write_disturb. The macro is bench/inval_flat.sp: spice/inval_macro.sp",
                    "flattened, with ngspice's own names and a supply branch a leaf kind (a share",
                    "is what the kind draws through its own vdd pins: the bitlines' charge is",
                    "precharge's)."],
                   "macro")
    lines += whole_macro(design, flat, seq, "macro", P.power_up_word)
    lines += ["* The operating point holds the array source at 0.25 V, near its settled standby",
              "* level (0.24-0.32 V over the corners, spice/array_foot.sp), and lets it go at t = 0:",
              "* left free, that high-impedance node, set by nA of leakage, made the operating point",
              "* fail at ff and ss mismatch samples (gmin and source stepping and the transient op).",
              ".ic v(xdut.vssa)=0.25",
              "* gmin 1e-11 S (ngspice's default 1e-12) across every junction: stack nodes between",
              "* off devices (din_latch's b3 and b4, clk_gate's gn) were kicked 0.2 V below ground",
              "* by their gates and, held only by the default gmin, a run stopped at a clock edge",
              "* with 'timestep too small' (tt sample 2, cycle 12)",
              ".option gmin=1e-11",
              "* abstol 100 pA (ngspice's default 1 pA), the devices' current tolerance, against",
              "* the mA of a read: with the default, mismatch runs stopped with 'timestep too",
              "* small' at the a3 capture's clock inverter (in_latch's clkb, steady at 0 V) as a",
              "* read's sense enable rose (notes/failures.md). Node voltages keep their",
              "* tolerances, and no capacitance is added.",
              ".option abstol=1e-10"]
    # a 100 ps cap on the step (MACRO_BENCH_CAP says why)
    lines += control(seq.t_end, saves, "macro.txt", max_step=MACRO_BENCH_CAP)
    return lines


def bitline_nets(bit):
    """The flattened macro's bitline pair of column `bit`: column 0's joins the drawn core
    at the top (bl0, blb0), the others sit inside the array."""
    where = "xdut" if bit == 0 else "xdut.xarr"
    return f"{where}.bl{bit}", f"{where}.blb{bit}"


def array_split_deck(design, flat):
    seq = P.array_split()
    bls = [f"v({n})" for b in range(BITS) for n in bitline_nets(b)]
    saves = ["v(clk)", "v(xdut.sae)"] + bls + [f"v(dout{i})" for i in range(BITS)]
    check_probes(flat, saves)
    lines = header("array_split: the split at sense enable of every cell of the whole INVAL macro.",
                   ["The 16 words read once each at 5 ns after one idle cycle, from contents set",
                    "at power-up (meas/pattern.py: array_split, word a holding {~a, a, ~a, a}), in",
                    "the order 0, 15, 1, 14, ... 7, 8. The post step meas/array_split.py takes",
                    "bl - blb of all 16 columns at sae's 50 % rise in every read, signed by the",
                    "stored bit, and prints the least of the 256 (split_mv), where it lies, the",
                    "mean and spread over the array, and the wrong dout bits. The macro is",
                    "bench/inval_flat.sp, as the macro bench runs it."],
                   "array_split")
    lines += whole_macro(design, flat, seq, "array_split", P.array_word)
    lines += [".ic v(xdut.vssa)=0.25   ; as in the macro bench (bench/macro.sp says why)",
              ".option gmin=1e-11   ; as in the macro bench"]
    lines += control(seq.t_end, saves, "array_split.txt", max_step=ARRAY_STEP_CAP)
    return lines


def standby_deck(design, flat):
    kinds = flat.kinds
    lines = header("standby: whole INVAL macro idle (clk low, en low), current of the macro's vdd alone.",
                   ["The inputs sit at 0 through their buffers on vddio. The idle current is taken",
                    "from a transient after the latches have settled (a failed operating point",
                    "would leave them metastable): the mean over 40-50 ns, checked against",
                    "30-40 ns. Prints leak_na_per_bit = I / 256, and over the same 40-50 ns each",
                    "leaf kind's share leak_<kind>_na (nA for the whole macro), their sum",
                    "leak_shares_na and the total leak_total_na. The macro is bench/inval_flat.sp;",
                    "a share is what the kind draws through its own vdd pins (the cells' leakage",
                    "through their access devices is drawn from the bitlines by precharge)."],
                   "standby")
    lines += [".include bench/inval_flat.sp", ".include sg13g2_stdcell.spice",
              "Vdd vdd 0 {vdd}   ; the macro's supply alone: it feeds the kinds' branches",
              "Vio vddio 0 {vdd}   ; drivers and loads",
              "* every input low through its buffer",
              "Vclk clk_s 0 0",
              "Xbclk clk clk_s vddio 0 sg13g2_buf_4"]
    for p in PIN_NAMES:
        if p in ports(design, TOP):
            lines += [f"V{p} {p}_s 0 0", f"Xb{p} {p} {p}_s vddio 0 sg13g2_buf_1"]
    lines += dout_loads([f"dout{i}" for i in range(BITS)])
    lines += cell_ics(flat, P.word, design)
    shares = [f"i_{k}" for k in kinds]
    lines += [".control",
              "set num_threads=1",
              *save_lines(["i(Vdd)"] + [f"i({supply_source(k)})" for k in kinds]),
              "tran 100p 50n",
              "* a failed measure keeps its old value: each starts at +1 A, which no idle",
              "* current drawn from vdd can be, and is checked before it is printed",
              "let i_late = 1",
              "let i_early = 1",
              "meas tran i_late avg i(Vdd) from=40n to=50n",
              "meas tran i_early avg i(Vdd) from=30n to=40n",
              "if (i_late >= 0) or (i_early >= 0)",
              "  echo \"ERROR: no idle current drawn from vdd (measure failed or sign wrong)\"",
              "  quit 1",
              "end",
              "let drift = abs(i_late - i_early) / abs(i_late)",
              "if drift > 0.05",
              "  echo \"ERROR: idle current still moving by more than 5 % between 30-40 and 40-50 ns\"",
              "  quit 1",
              "end",
              "* each leaf kind's share over the same 40-50 ns"]
    for k, s in zip(kinds, shares):
        lines += [f"let {s} = 1", f"meas tran {s} avg i({supply_source(k)}) from=40n to=50n"]
    lines += ["* a share whose measure failed is still +1 A, and the sum misses the total",
              f"let i_shares = {' + '.join(shares)}",
              "if abs(i_shares - i_late) > 1e-3 * abs(i_late)",
              "  echo \"ERROR: the kinds' idle currents do not add up to the macro's\"",
              "  quit 1",
              "end",
              "let leak = -i_late / 256 * 1e9",
              "echo \"leak_na_per_bit = $&leak\""]
    for k, s in zip(kinds, shares):
        lines += [f"let leak_{k} = -{s} * 1e9", f"echo \"leak_{k}_na = $&leak_{k}\""]
    lines += ["let leak_shares = -i_shares * 1e9",
              "echo \"leak_shares_na = $&leak_shares\"",
              "let leak_total = -i_late * 1e9",
              "echo \"leak_total_na = $&leak_total\"",
              "quit 0",
              ".endc",
              ".end"]
    return lines


# rows read by the short-path benches (split: 0 and 1; sae_pin: 0, 1 and 2): each carries
# the 15 other cells of its word line, so every word line read has its whole load
LOADED_ROWS = (0, 1, 2)


def read_path_netlist(design):
    """bench/read_path.sp: the short read path, shared by split and sae_pin."""
    per, col, core = (ports(design, n) for n in ("periph", "column", "inval_core"))
    # the probed column (column 0 of the macro): its cells and the drawn core's periphery
    # meet on bl, blb, dq, q and qb, named as the posts probe them
    col_net = same_name({"din": "din0", "dout": "dout0", "bl": "xcol.bl", "blb": "xcol.blb",
                         "dq": "xcol.dq", "q": "xcol.q", "qb": "xcol.qb"})
    core_net = same_name({"bl": "xcol.bl", "blb": "xcol.blb", "din": "xcol.dq",
                          "q": "xcol.q", "qb": "xcol.qb"})
    driven = {"clk", *PIN_NAMES}
    nets = {}
    for who, pl, net_of in (("periph", per, same_name()), ("column", col, col_net),
                            ("inval_core", core, core_net)):
        for p in pl:
            nets.setdefault(net_of(p), set()).add(who)
    for n, who in nets.items():
        if len(who) < 2 and n not in driven | {"0", "vdd", "din0", "dout0", "rbl"}:
            raise GenError(f"net {n} ({', '.join(sorted(who))}): nothing else drives or shares it")
    loads = {
        "bitcell": {"bl": "vdd", "blb": "vdd", "wl": "wl{r}", "vss": "vssa", "sub": "0"},
        "col_periph": {"bl": "vdd", "blb": "vdd", "dq": "0", "q": "sq{k}", "qb": "sqb{k}"},
        "dout_latch": {"q": "sq{k}", "qb": "sqb{k}", "dout": "sd{k}"},
    }

    def load_net(cell, k, r=0):
        def net_of(p):
            n = loads[cell].get(p)
            if n is None and p not in ("pre_n", "sae", "iso", "wen", "vdd", "vss"):
                raise GenError(f"{cell} port {p}: the read path's loads do not connect it")
            return same_name()(p) if n is None else n.format(k=k, r=r)
        return net_of

    lines = ["* read_path: the short read path that the split and sae_pin benches share.",
             "* Generated by bench/gen_decks.py from the .subckt lines of spice/: edit those, not",
             "* this file. The whole periphery, one data column (bl/blb probed, din0, dout0) and",
             "* the drawn core (the replica column and its detector, the probed column's bitline",
             "* periphery), fully loaded: the 15 other cells of each row that the benches read",
             "* (rows " + ", ".join(str(r) for r in LOADED_ROWS) + "), the 15 other columns'"
             " bitline periphery and dout latches on",
             "* pre_n, wen, sae and iso, and the next stage on dout0. The including deck gives",
             "* vdd, vddio, the kit's cells, the clock and the pins "
             + " ".join(p for p in per if p in driven) + " din0.",
             ".include spice/periph.sp",
             ".include spice/column.sp",
             ".include spice/col_periph.sp",
             ".include spice/inval_core.sp",
             *instance("Xper", per, "periph", same_name()),
             *instance("Xcol", col, "column", col_net),
             *instance("Xcore", core, "inval_core", core_net),
             ]
    for r in LOADED_ROWS:
        lines.append(f"* the 15 other cells of row {r} on wl{r} (their bitlines held at vdd), each set at")
        lines.append("* power-up (alternate bits): an unset cell sits at mid-supply and feeds the array source")
        for k in range(1, BITS):
            name = f"Xrow{k}" if r == 0 else f"Xr{r}c{k}"
            lines += instance(name, ports(design, "bitcell"), "bitcell", load_net("bitcell", k, r))
            bit = k % 2
            lines.append(cell_ic(name.lower(), bit))
    lines += ["* and the 15 other columns' bitline periphery (bitlines held at vdd) and dout latches"]
    for k in range(1, BITS):
        lines += instance(f"Xpp{k}", ports(design, "col_periph"), "col_periph", load_net("col_periph", k))
        lines += instance(f"Xdl{k}", ports(design, "dout_latch"), "dout_latch",
                          load_net("dout_latch", k))
    lines += dout_loads(["dout0"])
    return lines, [p for p in per if p in PIN_NAMES] + [col_net("din")]


def read_path_deck(design, title, what, bench, seq, saves, wr_file, max_step, extra=()):
    _, pins = read_path_netlist(design)
    lines = header(title, what, bench)
    lines += [".include bench/read_path.sp", ".include sg13g2_stdcell.spice",
              "Vdd vdd 0 {vdd}   ; the read path's supply", "Vio vddio 0 {vdd}   ; drivers and loads"]
    lines += sources(seq, pins, bench)
    lines += ["* initial contents of the column's cells (meas/pattern.py)"]
    for row, bit in seq.init.items():
        lines.append(cell_ic(f"xcol.xc{row}", bit))
    lines += standby_ic("xper.")
    lines += list(extra)
    lines += control(seq.t_end, saves, wr_file, max_step=max_step)
    return lines


def split_deck(design):
    return read_path_deck(
        design,
        "split: the read path's figures at sense enable on the short, fully loaded read path.",
        ["Rows 0 and 1 hold 0 and 1 and are read at 5 ns a cycle (meas/pattern.py: split);",
         "meas/split.py prints split_mv and split_pct_vdd (least |bl - blb| at sae's 50 % rise),",
         "floor_pct_vdd and droop_pct_vdd (the read and the high bitline's lowest levels),",
         "latch_split0_mv and latch_split1_mv (q - qb at iso's rise) and lag_pct_vdd."],
        "split", P.split(),
        ["v(clk)", "v(sae)", "v(iso)", "v(xcol.bl)", "v(xcol.blb)", "v(xcol.q)", "v(xcol.qb)",
         "v(dout0)", "v(wl0)", "v(wl1)", "v(wl2)"],
        # a 20 ps cap on the step: with ngspice's 200 ps default (or a 100 ps cap) the
        # split read 7-13 % low against 5-10 ps steps, which agree within 0.1 %; 20 ps
        # reads within 0.7 % of them (ss and tt, mean models)
        "split.txt", max_step="20p")


def sae_pin_deck(design):
    return read_path_deck(
        design,
        "sae_pin: sense enable pulled early through sae_tst on the short read path.",
        ["sae_tst held high from before the clock edge in two reads of row 0, a 0 and a 1",
         "with the same history (meas/pattern.py: sae_pin); meas/sae_pin.py prints",
         "early_errors only if the reads with sae_tst low are right: the write of 1 right",
         "after the first early read, with sae_tst still high, must land."],
        "sae_pin", P.sae_pin(),
        ["v(clk)", "v(sae)", "v(xcol.bl)", "v(xcol.blb)", "v(dout0)", "v(wl0)", "v(wl1)", "v(wl2)"],
        # a functional bench: a 100 ps cap only keeps a regenerating latch from stopping
        # the run with 'timestep too small' (as it did once at ngspice's 200 ps default)
        "sae_pin.txt", max_step="100p",
        extra=["* The amplifier's input offset, which decides a read with no split in silicon, is",
               "* zero on the mean models, where rounding in the simulator then decides, and",
               "* differently in the two early reads (0 or 2 errors as often as 1). A fixed",
               "* imbalance stands for it, the same sign in every read: about 1.1-1.3 uA drawn",
               "* from blb while precharge is off, 5.8-11.9 mV of bl - blb by an early sense",
               "* enable at the five corners (0.5-1.1 sigma of the offset, 10.6 mV), from which",
               "* the latch nodes regenerate straight on; a right read stays right (the read of 0",
               "* splits 85-116 mV with it, R9). A smaller one does not decide an early read: at",
               "* 20 MOhm (0.3-0.4 mV) the two early reads at ff ended apart, and at 2 MOhm",
               "* (2.9-6.0 mV) the latch nodes still turned against it at tt and ff before they",
               "* regenerated (notes/failures.md).",
               "Roff xcol.blb 0 1meg"])


# ---------------------------------------------------------------- the march decks

COSIM_VVP = "build/rtl/march_cosim.vvp"   # bench/march_cosim.sv with rtl/inval_bist.sv (make cosim)
MARCH_OPS = {"march": 160, "march_words": 32}  # operations: March C- is 10N, the 2N mode writes and reads every word
MARCH_MODE = {"march": 0, "march_words": 1}
MARCH_SPARE = 2  # cycles after the last operation: its check and bist_done at the next falling edge (10N + 2, 2N + 2), and one spare
BRIDGE_DELAY = "10p"  # the bridges: short, explicit (their 1 ns default hides races, R7)
# d_cosim's output delay: longer than the 200 ps step cap, so an output never lands in an
# analog step already taken (d_cosim then cuts the step back, and a redo that falls short
# of the controller's time stops Icarus: "time reversal", march_words at fs with trtol 7),
# and shorter than the routed controller's fastest clock-to-pin path (fast Liberty, its
# outputs 0.31-0.39 ns after the falling clock edge at the output buffer's input)
COSIM_DELAY = "250p"


def spice_seconds(value):
    """A SPICE time with a p or n suffix, in seconds."""
    scale = {"p": 1e-12, "n": 1e-9}
    if value[-1] not in scale:
        raise GenError(f"time {value!r}: no p or n suffix")
    return float(value[:-1]) * scale[value[-1]]


def march_dut(design, flat):
    """What the two march decks share: the bridges, the controller's instances, the pins'
    drivers and loads and the macro's initial contents (bench/march_dut.sp)."""
    ins = ["clk", "rst_n", "bist_en", "mode"] + [f"dout{i}" for i in reversed(range(BITS))]
    outs = ["en", "we"] + [f"a{i}" for i in reversed(range(4))] + \
           [f"din{i}" for i in reversed(range(BITS))] + ["done", "pass"]
    lines = ["* march_dut: the self-test's bridges and the macro's pin drivers, loads and initial",
             "* contents, shared by bench/march.sp and bench/march_words.sp.",
             "* Generated by bench/gen_decks.py from meas/pattern.py and spice/: edit those, not this",
             "* file.",
             "* The including deck gives the flattened macro (bench/inval_flat.sp), the kit's cells,",
             "* vdd, vddio, clk, rst_n, bist_en, mode, sae_tst and the d_cosim model bist: that",
             "* .model line stays in each deck, where signoff points its simulation path at the",
             "* run's copy. The cells start holding all ones (the controller writes before it reads).",
             f"* bridges: thresholds at VDD/2, {BRIDGE_DELAY} each; the controller's outputs leave as",
             "* 50 ps ramps into a kit buffer each (its output stage's edges and impedance)",
             f".model to_d adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={BRIDGE_DELAY} "
             f"fall_delay={BRIDGE_DELAY}",
             ".model to_a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p",
             "* the controller (bench/march_cosim.sv: one input vector, one output vector, most",
             "* significant bit first)"]
    lines += wrap_line(["Ain", "["] + ins + ["]", "["] + [f"d_{n}" for n in ins] + ["]", "to_d"])
    lines += wrap_line(["Abist", "["] + [f"d_{n}" for n in ins] + ["]", "["] +
                       [f"d_{n}" for n in outs] + ["]", "bist"])
    lines += wrap_line(["Aout", "["] + [f"d_{n}" for n in outs] + ["]", "["] +
                       [f"{n}_s" for n in outs[:-2]] + ["bist_done", "bist_pass", "]", "to_a"])
    lines += [f"Xb{n} {n} {n}_s vddio 0 sg13g2_buf_1" for n in outs[:-2]]
    lines += ["* next stage: the controller's input buffer on each dout pin (the routed inval_bist",
              "* has an sg13g2_buf_1 there: flow/, 6_final.v) and 10 fF of wire; the bridge reads dout"]
    for k in range(BITS):
        lines += [f"Xld{k} dbuf{k} dout{k} vddio 0 sg13g2_buf_1", f"Cw{k} dout{k} 0 10f"]
    lines += cell_ics(flat, lambda addr: P.ONES, design)
    lines += [".ic v(xdut.vssa)=0.25   ; as in the macro bench (bench/macro.sp says why)",
              ".option gmin=1e-11   ; as in the macro bench"]
    return lines


def march_deck(bench):
    """The self-test on the whole macro: inval_bist in Icarus (d_cosim) drives the macro's
    pins through kit buffers and reads its dout; the deck prints the pass pin."""
    if spice_seconds(COSIM_DELAY) <= spice_seconds(MACRO_STEP_CAP):
        raise GenError(f"d_cosim's delay {COSIM_DELAY} is not longer than the step cap "
                       f"{MACRO_STEP_CAP}: an output could land in a step already taken")
    ops = MARCH_OPS[bench]
    n_cycles = 1 + ops + MARCH_SPARE
    t_end = P.T_FIRST + n_cycles * P.T
    t_done = t_end - P.T / 4
    what = {"march": ["The full March C- (up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; down r0:",
                      "160 operations) of the self-test rtl/inval_bist.sv, mode 0, on the transistor"],
            "march_words": ["The self-test's 2N mode (rtl/inval_bist.sv, mode 1: every word written with its",
                            "own data, then every word read: 32 operations) on the transistor"]}[bench]
    lines = header(f"{bench}: the March C- controller in Icarus (d_cosim) on the whole INVAL macro.",
                   what + ["macro (bench/inval_flat.sp, as the macro bench runs it). The controller launches",
                           "a, din, en and we on the falling clock edge and compares dout at the next one",
                           "(R7). Prints pass (1: bist_pass high when the run ends) and done (bist_done).",
                           f"Needs {COSIM_VVP}: `make cosim` (Icarus) before the run."],
                   bench)
    lines += [".include bench/inval_flat.sp", ".include sg13g2_stdcell.spice",
              ".include bench/march_dut.sp   ; bridges, the pins' drivers and loads, initial contents",
              "Vdd vdd 0 {vdd}   ; the macro's supply",
              "Vio vddio 0 {vdd}   ; drivers and loads",
              f"* {n_cycles} cycles of {P.T * 1e9:g} ns: cycle 0 idle in reset, cycles 1 to {ops} the {ops} "
              f"operations, then {MARCH_SPARE} in standby",
              "* clock: one pulse a cycle, 50 % duty; a buf_4 drives the macro's clock pin and the",
              "* controller's clock bridge",
              f"Vclk clk_s 0 PULSE(0 {{vdd}} {ns(P.T_FIRST - P.EDGE / 2)} {ns(P.EDGE)} {ns(P.EDGE)} "
              f"{ns(P.T / 2 - P.EDGE)} {ns(P.T)} {n_cycles})",
              "Xbclk clk clk_s vddio 0 sg13g2_buf_4",
              "* the controller's own inputs: reset released 1 ns in, before cycle 0's edge; the",
              f"* self-test selected; mode {MARCH_MODE[bench]}",
              "Vrst rst_n 0 PWL(0 0 1n 0 1.1n {vdd})",
              "Vbist bist_en 0 {vdd}",
              f"Vmode mode 0 {level(MARCH_MODE[bench])}",
              "Vsae sae_tst 0 0   ; the test pin tied low, as in mission mode",
              f"* the controller: Icarus through d_cosim, its outputs {COSIM_DELAY} after the clock edge reaches it",
              "* (bench/gen_decks.py, COSIM_DELAY: more than the step cap, less than the routed",
              "* controller's fastest clock-to-pin path)",
              f'.model bist d_cosim simulation="ivlng" sim_args=["$ROOT/{COSIM_VVP}"] delay={COSIM_DELAY}']
    saves = ["v(vdd)", "v(clk)", "v(en)", "v(we)", "v(bist_done)", "v(bist_pass)"] + \
            [f"v(a{i})" for i in range(4)] + [f"v(dout{i})" for i in range(BITS)]
    xtrtol = ["* ngspice lowers trtol from its default 7 to 1 in any deck with an XSPICE A device",
              "* (its log: \"Reducing trtol to 1\"); xtrtol keeps the macro bench's 7 for the analog",
              "* part. At tt over the first 200 ns: 2,161 time points against 3,744, dout's",
              "* crossings 14-17 ps apart (notes/failures.md, the check's run time)",
              "set xtrtol=7"]
    verdict = ["* the pins a quarter period before the run ends, in standby after the last check",
               f"meas tran vsup find v(vdd) at={ns(t_done)}",
               f"meas tran vpass find v(bist_pass) at={ns(t_done)}",
               f"meas tran vdone find v(bist_done) at={ns(t_done)}",
               "let pass = vpass gt vsup / 2",
               "let done = vdone gt vsup / 2",
               'echo "pass = $&pass"',
               'echo "done = $&done"']
    lines += control(t_end, saves, f"{bench}.txt", max_step=MACRO_STEP_CAP, settings=xtrtol,
                     after=verdict)
    return lines


def decks(root=ROOT):
    """{file name in bench/: text} of every file this generator writes."""
    design = read_design(root)
    flat_lines, flat = flat_netlist(design)
    rp_lines, _ = read_path_netlist(design)
    out = {"inval_flat.sp": flat_lines,
           "read_path.sp": rp_lines,
           "macro.sp": macro_deck(design, flat),
           "array_split.sp": array_split_deck(design, flat),
           "standby.sp": standby_deck(design, flat),
           "split.sp": split_deck(design),
           "sae_pin.sp": sae_pin_deck(design),
           "march_dut.sp": march_dut(design, flat),
           "march.sp": march_deck("march"),
           "march_words.sp": march_deck("march_words")}
    return {k: "\n".join(v) + "\n" for k, v in out.items()}


def main():
    try:
        out = decks()
    except GenError as e:
        print(f"ERROR: gen_decks: {e}", file=sys.stderr)
        return 1
    for name, text in out.items():
        with open(os.path.join(HERE, name), "w") as f:
            f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
