"""Shared code for the benches' post scripts: reading ngspice `wrdata` tables,
differential S-parameters, group delay, band and grid checks, worst-case picks,
and printing figures.

Every check that cannot be made raises MeasError; the entry points then exit
non-zero and print no figure at all.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

F_REL_TOL = 1e-6          # a grid point "at" a frequency: within 1 ppm (ngspice prints 9 digits)
MAX_PHASE_STEP = math.pi / 2   # larger phase steps between grid points: too coarse to unwrap
DB_FLOOR = 1e-15          # |S| below this reads -300 dB (an exact zero in a synthetic table)


class MeasError(Exception):
    """An input that is missing or garbled, or a grid that the figure can't use."""


# ---------------------------------------------------------------- reading

def expected_header(scale, vectors, is_complex):
    """Column names that ngspice's wrdata writes with wr_singlescale and
    wr_vecnames: the scale once, then each vector (complex ones twice)."""
    cols = [scale]
    for name in vectors:
        cols += [name, name] if is_complex else [name]
    return cols


def read_table(path, scale, vectors, is_complex, min_rows=3):
    """Read one wrdata file. Returns (scale array, {vector name: array}).

    The header must name exactly the scale and vectors, in order; every row
    must hold as many finite floats as the header has names; the scale must
    rise (a time scale may repeat a point, a frequency scale may not).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: missing")
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasError(f"{path}: unreadable ({exc})") from exc
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise MeasError(f"{path}: empty")
    want = expected_header(scale, vectors, is_complex)
    got = lines[0].split()
    if [g.lower() for g in got] != [w.lower() for w in want]:
        raise MeasError(f"{path}: header {' '.join(got)!r}, expected {' '.join(want)!r}")
    ncol = len(want)
    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != ncol:
            raise MeasError(f"{path}:{lineno}: {len(tokens)} columns, expected {ncol}")
        try:
            rows.append([float(tok) for tok in tokens])
        except ValueError as exc:
            raise MeasError(f"{path}:{lineno}: not a number ({exc})") from exc
    if len(rows) < min_rows:
        raise MeasError(f"{path}: {len(rows)} data rows, expected at least {min_rows}")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        bad = int(np.argwhere(~np.isfinite(data))[0][0]) + 2
        raise MeasError(f"{path}:{bad}: NaN or infinite value")
    x = data[:, 0]
    steps = np.diff(x)
    if scale.lower() == "time":
        if np.any(steps < 0) or x[-1] <= x[0]:
            raise MeasError(f"{path}: time does not rise")
    elif np.any(steps <= 0):
        raise MeasError(f"{path}: {scale} does not rise strictly")
    out = {}
    col = 1
    for name in vectors:
        if is_complex:
            out[name] = data[:, col] + 1j * data[:, col + 1]
            col += 2
        else:
            out[name] = data[:, col]
            col += 1
    return x, out


def read_ac(path, vectors):
    """An AC table: frequency scale, complex vectors."""
    return read_table(path, "frequency", vectors, is_complex=True)


def read_tran(path, vectors):
    """A transient table: time scale, real vectors."""
    return read_table(path, "time", vectors, is_complex=False)


# ---------------------------------------------------------------- S-parameters

def _nonzero(source, path=""):
    if np.any(np.abs(source) == 0):
        raise MeasError(f"{path}: source voltage is zero at some frequency")


def sdd21(vsd, voutd, path=""):
    """Sdd21 = 2 voutd / vsd (EMF vsd behind 50 ohm per side, 100 ohm load)."""
    _nonzero(vsd, path)
    return 2.0 * voutd / vsd


def reflection(vsrc, vport, path=""):
    """Sdd11 = 2 vind / vsd - 1 (or Sdd22 from vs2d and voutd)."""
    _nonzero(vsrc, path)
    return 2.0 * vport / vsrc - 1.0


def db(x):
    """20 log10 |x|, with |x| floored at DB_FLOOR (-300 dB)."""
    return 20.0 * np.log10(np.maximum(np.abs(x), DB_FLOOR))


# ---------------------------------------------------------------- group delay

def group_delay(f, h, path=""):
    """tau(f) = -d(unwrapped phase of h)/d(omega), in seconds.

    One estimator everywhere: the centred difference over the two neighbours.
    The first and last grid points have no centred difference and are NaN, so
    any figure that would need them fails its finiteness check.
    """
    f = np.asarray(f, dtype=float)
    h = np.asarray(h)
    if len(f) < 3:
        raise MeasError(f"{path}: fewer than 3 frequency points")
    if np.any(np.abs(h) == 0):
        raise MeasError(f"{path}: response is exactly zero at some frequency; no phase")
    phase = np.unwrap(np.angle(h))
    if np.any(np.abs(np.diff(phase)) > MAX_PHASE_STEP):
        raise MeasError(f"{path}: phase moves more than 90 degrees between grid points; "
                        "grid too coarse for a group delay")
    w = 2.0 * math.pi * f
    tau = np.full(len(f), np.nan)
    tau[1:-1] = -(phase[2:] - phase[:-2]) / (w[2:] - w[:-2])
    return tau


def index_at(f, f0, path="", centred=True):
    """Index of the grid point at f0 (within 1 ppm). With centred, that point
    must have a neighbour on each side (for the group delay)."""
    f = np.asarray(f, dtype=float)
    i = int(np.argmin(np.abs(f - f0)))
    if abs(f[i] - f0) > F_REL_TOL * f0:
        raise MeasError(f"{path}: no grid point at {f0 / 1e9:g} GHz")
    if centred and not 0 < i < len(f) - 1:
        raise MeasError(f"{path}: {f0 / 1e9:g} GHz is at the end of the sweep; "
                        "no centred difference there")
    return i


def band_indices(f, lo, hi, path="", centred=True):
    """Indices of the grid points in [lo, hi]. The sweep must cover the band;
    with centred, every point in it must have a neighbour on each side."""
    f = np.asarray(f, dtype=float)
    if f[0] > lo * (1 + F_REL_TOL) or f[-1] < hi * (1 - F_REL_TOL):
        raise MeasError(f"{path}: sweep {f[0] / 1e9:g}..{f[-1] / 1e9:g} GHz does not "
                        f"cover {lo / 1e9:g}..{hi / 1e9:g} GHz")
    idx = np.nonzero((f >= lo * (1 - F_REL_TOL)) & (f <= hi * (1 + F_REL_TOL)))[0]
    if len(idx) < 2:
        raise MeasError(f"{path}: fewer than 2 grid points in {lo / 1e9:g}..{hi / 1e9:g} GHz")
    if centred and (idx[0] == 0 or idx[-1] == len(f) - 1):
        raise MeasError(f"{path}: band {lo / 1e9:g}..{hi / 1e9:g} GHz reaches the end of "
                        "the sweep; no centred difference there")
    return idx


def flatness_pct(f, tau, lo, hi, f0=1e9, path=""):
    """max over [lo, hi] of |tau(f)/tau(f0) - 1| * 100."""
    tau0 = tau[index_at(f, f0, path)]
    if not tau0 > 0:
        raise MeasError(f"{path}: group delay at {f0 / 1e9:g} GHz is {tau0 * 1e12:g} ps, "
                        "not positive; flatness relative to it is undefined")
    idx = band_indices(f, lo, hi, path)
    return float(np.max(np.abs(tau[idx] / tau0 - 1.0)) * 100.0)


# ---------------------------------------------------------------- worst cases

def worst(values, largest):
    """(key, value) of the largest (largest=True) or smallest value of a
    non-empty mapping. Ties go to the first key in the mapping's order."""
    if not values:
        raise MeasError("nothing to pick a worst case from")
    keys = list(values)
    pick = max if largest else min
    key = pick(keys, key=lambda k: values[k])
    return key, values[key]


# ---------------------------------------------------------------- output

def format_figures(figures):
    """'name = number' lines; every number must be finite."""
    lines = []
    for name, value in figures:
        value = float(value)
        if not math.isfinite(value):
            raise MeasError(f"figure {name} is not finite ({value})")
        lines.append(f"{name} = {value:.10g}\n")
    return "".join(lines)


def run_dir(argv_dir=None):
    """The run folder: an explicit argument, else $SIGNOFF_DIR."""
    d = argv_dir if argv_dir is not None else os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasError("SIGNOFF_DIR is not set")
    p = Path(d)
    if not p.is_dir():
        raise MeasError(f"{p}: run folder missing")
    return p


def main_wrapper(compute, rundir=None, prog="meas"):
    """Run compute(run folder) -> [(name, value)], print the figures only when
    all of them exist and are finite; return the exit status."""
    try:
        d = run_dir(rundir)
        text = format_figures(compute(d))
    except (MeasError, OSError) as exc:
        print(f"{prog}: error: {exc}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    sys.stdout.flush()
    return 0


# ---------------------------------------------------------------- writing (tests, hand-made cases)

def write_table(path, scale, x, vectors, precision=8):
    """Write a table in wrdata's format (wr_singlescale, wr_vecnames):
    vectors is a list of (name, array); complex arrays take two columns."""
    width = precision + 7
    names = [f" {scale:<{width}}"]
    for name, v in vectors:
        n = 2 if np.iscomplexobj(v) else 1
        names += [f" {name:<{width}}"] * n
    cols = [np.asarray(x, dtype=float)]
    for _, v in vectors:
        if np.iscomplexobj(v):
            cols += [np.real(v), np.imag(v)]
        else:
            cols.append(np.asarray(v, dtype=float))
    data = np.column_stack(cols)
    row = f"% .{precision}e " * data.shape[1]
    body = "".join(row % tuple(r) + "\n" for r in data.tolist())
    Path(path).write_text("".join(names) + "\n" + body, encoding="ascii")
