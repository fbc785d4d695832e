"""Post script of the actrim bench: the channel at the trim's extremes (codes
0 and 63) at coarse 0 and 4, fine 0 and 15 (the ac bench holds the trim at
its mid-code 32 and reads every code).

    SIGNOFF_DIR=run/folder python3 -m meas.actrim

Reads ac_t{T}_c{C}_f{F}_g{G}.txt (frequency, vsd, vind, voutd) for T in 0, 63,
C in 0, 4, F in 0, 15, one gain step per file (meas.ac.code_response).
Prints, worst over both extremes: gd_flat_pct (0.5 to 2.5 GHz), s11_max_db,
coarse_span_min_ps (coarse 4 - coarse 0 at fine 0), fine_span_min_ps (fine 15
- fine 0 at coarse 0 and 4); and the trim's range in the channel,
trim_range_min_ps and trim_range_max_ps (1 GHz delay at code 63 - code 0, over
the four codes), with trim_lsb_max_ps (the largest range / 63).
"""

import re
import sys

import numpy as np

from .ac import code_response
from .common import MeasError, band_indices, db, flatness_pct, index_at, main_wrapper

TRIMS = (0, 63)
COARSE = (0, 4)
FINE = (0, 15)
F0 = 1e9
BAND = (0.5e9, 2.5e9)
NAME = re.compile(r"^ac_t(\d+)_c(\d+)_f(\d+)_g(\d+)\.txt$")


def find_files(rundir):
    found = {}
    for p in sorted(rundir.iterdir()):
        m = NAME.match(p.name)
        if not m:
            continue
        key = tuple(int(x) for x in m.groups()[:3])
        if key[0] not in TRIMS or key[1] not in COARSE or key[2] not in FINE:
            raise MeasError(f"{p}: code out of the bench's set")
        if key in found:
            raise MeasError(f"{p}: second file for trim {key[0]} coarse {key[1]} fine {key[2]}")
        found[key] = p
    want = [(t, c, f) for t in TRIMS for c in COARSE for f in FINE]
    for k in want:
        if k not in found:
            raise MeasError(f"{rundir}: missing ac_t{k[0]}_c{k[1]}_f{k[2]}_g*.txt")
    return found


def compute(rundir):
    files = find_files(rundir)
    tau, flat, s11 = {}, {}, {}
    for key, path in files.items():
        f, gd, _s21, r11 = code_response(path)
        tau[key] = gd[index_at(f, F0, path)] * 1e12
        flat[key] = flatness_pct(f, gd, *BAND, f0=F0, path=path)
        s11[key] = float(np.max(db(r11[band_indices(f, *BAND, path, centred=False)])))
    coarse = [tau[(t, 4, 0)] - tau[(t, 0, 0)] for t in TRIMS]
    fine = [tau[(t, c, 15)] - tau[(t, c, 0)] for t in TRIMS for c in COARSE]
    rng = [tau[(63, c, f)] - tau[(0, c, f)] for c in COARSE for f in FINE]
    if min(rng) <= 0:
        raise MeasError(f"trim range {min(rng):g} ps is not positive")
    return [("gd_flat_pct", max(flat.values())), ("s11_max_db", max(s11.values())),
            ("coarse_span_min_ps", min(coarse)), ("fine_span_min_ps", min(fine)),
            ("trim_range_min_ps", min(rng)), ("trim_range_max_ps", max(rng)),
            ("trim_lsb_max_ps", max(rng) / 63.0)]


if __name__ == "__main__":
    sys.exit(main_wrapper(compute, prog="meas.actrim"))
