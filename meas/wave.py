"""Reading the waveforms that the benches write with ngspice's `wrdata`.

The decks set `wr_singlescale` and `wr_vecnames`, so a file is one header line of
vector names (the first is the scale, `time` or `v-sweep`) and then one row of numbers
for each time point. Anything else is an error: a bench never prints a figure from a
file that it could not read in full.
"""

import math
import os

import numpy as np


class WaveError(ValueError):
    """A waveform file is missing, truncated, garbled or does not hold what is asked."""


def read_wrdata(path, need=(), min_rows=3):
    """Read a wrdata file into {name: array}; names are as ngspice wrote them.

    need: vector names that must be present. Raises WaveError on a missing file, a
    header that is not names, a row of the wrong length, a value that is not a finite
    number, fewer than min_rows rows, or a scale that does not increase.
    """
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such file")
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if not lines:
        raise WaveError(f"{path}: empty")
    names = lines[0].split()
    for n in names:
        try:
            float(n)
        except ValueError:
            continue
        raise WaveError(f"{path}: the first line is not a header of names")
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        cells = ln.split()
        if len(cells) != len(names):
            raise WaveError(f"{path}:{i}: {len(cells)} values for {len(names)} names")
        try:
            row = [float(c) for c in cells]
        except ValueError:
            raise WaveError(f"{path}:{i}: not a number: {ln.strip()[:60]}") from None
        if not all(math.isfinite(x) for x in row):
            raise WaveError(f"{path}:{i}: not a finite number")
        rows.append(row)
    if len(rows) < min_rows:
        raise WaveError(f"{path}: {len(rows)} rows, fewer than {min_rows}")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: the scale {names[0]} goes backwards")
    out = {n: data[:, k] for k, n in enumerate(names)}
    missing = [n for n in need if n not in out]
    if missing:
        raise WaveError(f"{path}: missing vectors {missing}")
    return out


def crossings(t, v, level, rising=True):
    """Times at which v crosses level upwards (rising) or downwards, interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    above = v >= level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    frac = (level - v0) / (v1 - v0)
    return t[idx] + frac * (t[idx + 1] - t[idx])


def value_at(t, v, when):
    """v at time `when`, linearly interpolated; `when` must lie inside the record."""
    t = np.asarray(t, float)
    if when < t[0] or when > t[-1]:
        raise WaveError(f"time {when:g} lies outside the record {t[0]:g}..{t[-1]:g}")
    return float(np.interp(when, t, v))


def env_path(name):
    """A file in the run folder that signoff gives a post script ($SIGNOFF_DIR)."""
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise WaveError("SIGNOFF_DIR is not set")
    return os.path.join(run_dir, name)
