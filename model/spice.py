"""The model's decks: written into the run folder, simulated by ngspice, read back.

Every deck starts with its title, then `.include $SIGNOFF_HEADER` (the corner's models,
temperature and supply) and `.include $SIGNOFF_NETLIST` (the cells that signoff gives
the bench: the drawn core extracted, the other leaves as schematics). A deck that reuses
a bench of the project (the split bench's circuit) is read down through its .include
lines here, as signoff reads a deck bench: the parents' subcircuits stay, and the cells
that the netlist already holds, and the kit's cell library, are left to it.

A run fails (SimError) when ngspice exits non-zero, prints an error, or leaves out a
figure or a waveform the model asks for: no parameter is ever taken from a run that did
not finish.
"""

import os
import re
import subprocess

from meas.wave import WaveError, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the kit's own libraries that a bench may .include; their cells come with the netlist
KIT_INCLUDES = {"sg13g2_stdcell.spice"}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILED = re.compile(r"^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|timestep too small"
                    r"|no such vector|could not find|unknown subckt",
                    re.IGNORECASE)


class SimError(RuntimeError):
    """A simulation that failed, or whose output can't be read in full."""


def env(name):
    v = os.environ.get(name)
    if not v:
        raise SimError(f"{name} is not set: the model runs as signoff's command bench")
    return v


def run_dir():
    return env("SIGNOFF_DIR")


def corner_vdd():
    return float(env("SIGNOFF_VDD"))


def subckt_names(text):
    """Names of the subcircuits defined in a netlist's text (lower case)."""
    return {m.group(1).lower() for m in
            re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def subckt_text(text, name):
    """The lines of one .subckt ... .ends block of a netlist's text, continuations kept."""
    out, inside = [], False
    for line in text.splitlines():
        tok = line.split()
        if not inside and len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1].lower() == name:
            inside = True
        if inside:
            out.append(line)
            if tok and tok[0].lower() == ".ends":
                return out
    raise SimError(f"the netlist has no complete .subckt {name}")


def inline(path, drop, emitted=None, depth=0):
    """The lines of a SPICE file with its .include lines read in, recursively.

    An include is looked for beside the including file, then at the project's root
    (as the benches write them). Subcircuits named in `drop` (the netlist's cells), and
    any already read, are left out; the kit's cell library is left to the netlist; an
    include that is none of these and can't be found is an error. `.end` of an included
    file is dropped.
    """
    emitted = set() if emitted is None else emitted
    if depth > 20:
        raise SimError(f"{path}: includes nested too deep")
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise SimError(f"cannot read {path}: {e}") from e
    out, skip = [], False
    for line in lines:
        tok = line.split()
        key = tok[0].lower() if tok else ""
        if skip:
            if key == ".ends":
                skip = False
            continue
        if key in (".include", ".inc"):
            name = tok[1].strip("'\"") if len(tok) > 1 else ""
            if os.path.basename(name) in KIT_INCLUDES:
                continue
            here = os.path.join(os.path.dirname(path), name)
            there = os.path.join(ROOT, name)
            found = here if os.path.isfile(here) else there if os.path.isfile(there) else None
            if found is None:
                raise SimError(f"{path}: include {name} not found")
            out += inline(found, drop, emitted, depth + 1)
            continue
        if key == ".subckt" and len(tok) > 1:
            name = tok[1].lower()
            if name in drop or name in emitted:
                skip = True
                continue
            emitted.add(name)
        if key == ".end" and depth > 0:
            continue
        out.append(line)
    return out


def deck(name, title, body):
    """Write DIR/name.sp: its title, the corner's header, the netlist, then `body`."""
    path = os.path.join(run_dir(), f"{name}.sp")
    text = [f"* {title}",
            "* Written by the model (model/) into its run folder, for one corner.",
            f".include {env('SIGNOFF_HEADER')}",
            f".include {env('SIGNOFF_NETLIST')}"] + list(body)
    if not text[-1].strip().lower() == ".end":
        text.append(".end")
    with open(path, "w") as f:
        f.write("\n".join(text) + "\n")
    return path


def figures(text):
    """The "name = number" lines of a log: {name: value}; a repeated name keeps the last."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def check_log(text, what):
    """Raise on any line of an ngspice log that reports an error."""
    for line in text.splitlines():
        if FAILED.search(line):
            raise SimError(f"{what}: ngspice: {line.strip()}")


def simulate(path, need=()):
    """Run ngspice on a deck in the run folder (one thread), return its figures.

    The log is kept beside the deck (name.log). Fails on a non-zero exit, an error line
    in the log, or a figure in `need` that was not printed.
    """
    log = os.path.splitext(path)[0] + ".log"
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", path], cwd=os.path.dirname(path),
                            stdout=f, stderr=subprocess.STDOUT).returncode
    with open(log, errors="replace") as f:
        text = f.read()
    what = os.path.basename(path)
    if rc != 0:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise SimError(f"{what}: ngspice exited with {rc}: {tail}")
    check_log(text, what)
    got = figures(text)
    missing = [n for n in need if n not in got]
    if missing:
        raise SimError(f"{what}: no figure {', '.join(missing)} in {os.path.basename(log)}")
    return got


def wave(name, need=()):
    """A wrdata file of the run folder, read in full, or SimError."""
    try:
        return read_wrdata(os.path.join(run_dir(), name), need=need)
    except WaveError as e:
        raise SimError(str(e)) from e
