"""Butterfly read static noise margin of one bitcell.

bench/snm.sp writes $SIGNOFF_DIR/snm.txt with wrdata, one row per sweep point:

    v-sweep   x, the forced storage-node voltage, rising from 0 to the supply
    qb_of_q   V(qb) with V(q) forced to x: half-cell 1, q drives qb
    q_of_qb   V(q) with V(qb) forced to x: half-cell 2, qb drives q
    supply    V(vdd) at that point

In the (q, qb) plane the butterfly is curve A = {(x, qb_of_q(x))} and curve
B = {(q_of_qb(y), y)}. Both fall monotonically, so an axis-parallel square lies in a
lobe exactly when its lower-left corner lies on one curve and its upper-right corner on
the other: the largest square of a lobe is found along the lines of slope 1,
q - qb = c. Each curve meets such a line once (x - qb_of_q(x) rises with x, and
q_of_qb(y) - y falls with y), at q = x_A(c) and q = x_B(c), and the square with those
two points as opposite corners has the side

    d(c) = x_A(c) - x_B(c)

d is positive in the lobe of the state q = 0 (upper left: lower-left corner on B,
upper-right corner on A) and negative in the lobe of q = 1 (lower right); the lobes
meet at the metastable point. Outside the lobes, beyond the two stable points, d
changes sign again, but the sweep from 0 to the supply leaves only the corners of the
plane there, where |d| stays within a few millivolts. So

    SNM_q0 = max(d, 0),  SNM_q1 = max(-d, 0),  read SNM = min(SNM_q0, SNM_q1),

taken over every c that both curves reach. d is piecewise linear in c with its corners
at the sample points of the two curves, so it is evaluated exactly there. A cell whose
lobe has collapsed (the read leaves one stable state) gets 0 for that lobe. Taking the
maxima, rather than splitting the lobes at the crossings of d, keeps a butterfly whose
middle runs along the diagonal (a slope near -1, where the curves meet many times
within solver noise) measurable.

A missing, truncated or garbled file, a sweep that does not run from 0 to the supply,
or curves that are not two falling inverter characteristics raise SNMError; no number
is printed then.
"""

import sys

import numpy as np

from meas.wave import WaveError, env_path, read_wrdata

FILE = "snm.txt"
NAMES = ("v-sweep", "qb_of_q", "q_of_qb", "supply")
MIN_ROWS = 20
EDGE = 0.02  # the sweep must start within 2 % of the supply of 0 and end within 2 % of it
RISE_TOL = 0.005  # a curve may rise by at most 0.5 % of the supply (solver noise)
MIN_SWING = 0.5  # each half-cell must swing at least half the supply


class SNMError(WaveError):
    """The input is not a butterfly that a read SNM can be taken from."""


def _check_curve(name, x, f, vs):
    if np.any(f < -0.05 * vs) or np.any(f > 1.05 * vs):
        raise SNMError(f"{name} leaves the range 0..{vs:.3f} V")
    rise = f - np.minimum.accumulate(f)
    if np.max(rise) > RISE_TOL * vs:
        k = int(np.argmax(rise))
        raise SNMError(f"{name} is not monotonic: it rises by {rise[k]*1e3:.1f} mV "
                       f"at x = {x[k]:.4f} V")
    if f[0] - f[-1] < MIN_SWING * vs:
        raise SNMError(f"{name} swings {f[0]-f[-1]:.3f} V, less than half the supply: "
                       "not an inverter characteristic")


def lobes(x, qb_of_q, q_of_qb, vs):
    """(SNM_q0, SNM_q1) in volts from the two half-cell curves on the sweep x."""
    x = np.asarray(x, float)
    fa = np.asarray(qb_of_q, float)
    fb = np.asarray(q_of_qb, float)
    if not (x.ndim == fa.ndim == fb.ndim == 1 and x.size == fa.size == fb.size):
        raise SNMError("the sweep and the two curves differ in length")
    if x.size < MIN_ROWS:
        raise SNMError(f"{x.size} sweep points, fewer than {MIN_ROWS}")
    if not np.all(np.isfinite(np.concatenate([x, fa, fb]))):
        raise SNMError("a value is not a finite number")
    if not vs > 0:
        raise SNMError(f"supply {vs!r} is not positive")
    if np.any(np.diff(x) <= 0):
        raise SNMError("the sweep does not rise strictly")
    if abs(x[0]) > EDGE * vs or abs(x[-1] - vs) > EDGE * vs:
        raise SNMError(f"the sweep runs {x[0]:.4f}..{x[-1]:.4f} V, not 0..{vs:.4f} V "
                       "(truncated?)")
    _check_curve("qb_of_q", x, fa, vs)
    _check_curve("q_of_qb", x, fb, vs)

    ca = x - fa  # curve A: c rises with x
    cb = fb - x  # curve B: c falls with y = x
    if np.any(np.diff(ca) <= 0) or np.any(np.diff(cb) >= 0):
        raise SNMError("a curve meets a line of slope 1 twice: not a butterfly")
    cb_r, xb_r = cb[::-1], fb[::-1]
    lo, hi = max(ca[0], cb_r[0]), min(ca[-1], cb_r[-1])
    if not hi > lo:
        raise SNMError("the two curves share no diagonal: not a butterfly")
    c = np.union1d(ca, cb_r)
    c = c[(c >= lo) & (c <= hi)]
    c = np.union1d(c, [lo, hi])
    d = np.interp(c, ca, x) - np.interp(c, cb_r, xb_r)
    snm_q0 = max(float(np.max(d)), 0.0)
    snm_q1 = max(float(np.max(-d)), 0.0)
    return snm_q0, snm_q1


def read_snm(path):
    """(read SNM, SNM_q0, SNM_q1, supply) in volts from a wrdata file."""
    w = read_wrdata(path, need=NAMES, min_rows=MIN_ROWS)
    sup = w["supply"]
    vs = float(np.median(sup))
    if np.max(np.abs(sup - vs)) > 1e-3 * max(vs, 1e-3):
        raise SNMError(f"{path}: the supply column is not constant")
    q0, q1 = lobes(w["v-sweep"], w["qb_of_q"], w["q_of_qb"], vs)
    return min(q0, q1), q0, q1, vs


def report(argv, file, what, figure, collapsed):
    """A butterfly post step: the file named in argv (or $SIGNOFF_DIR/file), its two
    lobes and `figure = SNM in mV`; exit 1 and no figure if the file is not right."""
    try:
        path = argv[0] if argv else env_path(file)
        snm, q0, q1, vs = read_snm(path)
    except WaveError as e:
        print(f"ERROR: {what}: {e}", file=sys.stderr)
        return 1
    if min(q0, q1) <= 0.0:
        print(f"note: a lobe has collapsed: {collapsed}", file=sys.stderr)
    print(f"* lobes at {vs:.3f} V: q = 0 {q0*1e3:.1f} mV, q = 1 {q1*1e3:.1f} mV")
    print(f"{figure} = {snm*1e3:.1f}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return report(argv, FILE, "read SNM", "read_snm_mv", "the read leaves one stable state")


if __name__ == "__main__":
    sys.exit(main())
