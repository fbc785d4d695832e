"""Post script of the sectionlc bench: one section's series L and shunt C a side,
read from its two-port as a pi, and the corner 2/sqrt(LC) of the long state (row
section_corner) and of the longest (row section_corner_longest).

    SIGNOFF_DIR=run/folder python3 -m meas.sectionlc

Reads sectionlc_{S}_d{D}.txt (frequency, e1d, v1d, e2d, v2d; complex) for
S = c0 (short state: coarse bit 0, fine 0), c1 (long: coarse bit 1, fine 0)
and c1f15 (longest: coarse bit 1, fine 15), D = 1 and 2 (the end driven), as
written by benches/rows/sectionlc.sp: each end behind 50 ohm a side, eKd the
differential EMF at end K and vKd its differential port voltage.

A side: the port voltage is vKd / 2 and the current into the port
(eKd - vKd) / 100 (the difference of the two sides' currents through their
50 ohm, halved). The two drives give the admittance matrix Y = I V^-1. Read
as a pi (A = 1 + B Y2, D = 1 + B Y1): the series arm B = -1 / Y12 and the
shunt arms Y1 = Y11 + Y12, Y2 = Y22 + Y12, so that

    L = Im(B) / w,    C = Im(Y1 + Y2) / w,    f_c = 2 / sqrt(L C) / (2 pi).

An ideal pi reads its own values exactly, its losses (series R, shunt G)
aside. Y12 and Y21 are averaged; they must agree within RECIP_TOL (a passive
section is reciprocal), which catches a table from another circuit or a
swapped file.

Prints, at 1 GHz: l_long_nh, c_long_ff, corner_ghz (the long state's corner),
l_longest_nh, c_longest_ff, corner_longest_ghz (the longest state's),
c_vernier_ff (what the vernier's full word adds: c_longest_ff - c_long_ff),
l_short_nh, c_short_ff, corner_short_ghz; and lc_dev_pct, the largest
|L(f) / L(1 GHz) - 1| or |C(f) / C(1 GHz) - 1| of any state over
0.5..2.5 GHz (how far the section is from a lumped pi in the band).

The vernier adds shunt capacitance, so the longest state must read more C than
the long one by at least VERNIER_MIN_F; less means the fine word did not reach
the section (a tied or misnamed source in the deck), and the script fails.
"""

import math
import sys

import numpy as np

from .common import MeasError, band_indices, index_at, main_wrapper, read_ac

F0 = 1e9
BAND = (0.5e9, 2.5e9)
VECTORS = ["e1d", "v1d", "e2d", "v2d"]
R_SIDE = 50.0
RECIP_TOL = 0.02
VERNIER_MIN_F = 1e-15
STATES = (("c1", "long"), ("c1f15", "longest"), ("c0", "short"))


def port_vi(v):
    """Per-side port voltages and currents into the ports, arrays [f, 2]."""
    vol = np.stack([v["v1d"] / 2.0, v["v2d"] / 2.0], axis=-1)
    cur = np.stack([(v["e1d"] - v["v1d"]) / (2.0 * R_SIDE),
                    (v["e2d"] - v["v2d"]) / (2.0 * R_SIDE)], axis=-1)
    return vol, cur


def admittance(f1, v1, f2, v2, path=""):
    """Y[f, 2, 2] a side from the two drives' tables (same grid)."""
    if len(f1) != len(f2) or np.any(np.abs(f1 - f2) > 1e-6 * f1):
        raise MeasError(f"{path}: the two drives' frequency grids differ")
    va, ia = port_vi(v1)
    vb, ib = port_vi(v2)
    vmat = np.stack([va, vb], axis=-1)      # [f, port, drive]
    imat = np.stack([ia, ib], axis=-1)
    det = vmat[:, 0, 0] * vmat[:, 1, 1] - vmat[:, 0, 1] * vmat[:, 1, 0]
    scale = np.max(np.abs(vmat), axis=(1, 2)) ** 2
    if np.any(np.abs(det) <= 1e-9 * scale):
        raise MeasError(f"{path}: the two drives do not give independent port voltages")
    return imat @ np.linalg.inv(vmat)


def pi_lc(f, y, path=""):
    """(L, C) a side at every frequency of Y read as a pi."""
    y12, y21 = y[:, 0, 1], y[:, 1, 0]
    if np.any(np.abs(y12) == 0):
        raise MeasError(f"{path}: Y12 is zero; no series arm")
    if np.any(np.abs(y12 - y21) > RECIP_TOL * np.abs(y12)):
        raise MeasError(f"{path}: Y12 and Y21 differ by more than {RECIP_TOL:.0%}; "
                        "not one passive section")
    ym = 0.5 * (y12 + y21)
    b = -1.0 / ym
    shunt = y[:, 0, 0] + y[:, 1, 1] + 2.0 * ym
    w = 2.0 * math.pi * np.asarray(f, dtype=float)
    return np.imag(b) / w, np.imag(shunt) / w


def state(rundir, s):
    """(f, L(f), C(f)) of state s (c0, c1 or c1f15)."""
    tabs = []
    for d in (1, 2):
        p = rundir / f"sectionlc_{s}_d{d}.txt"
        tabs.append(read_ac(p, VECTORS))
    (f1, v1), (f2, v2) = tabs
    where = rundir / f"sectionlc_{s}_d*.txt"
    lf, cf = pi_lc(f1, admittance(f1, v1, f2, v2, where), where)
    return f1, lf, cf, where


def corner_hz(l, c):
    return 2.0 / math.sqrt(l * c) / (2.0 * math.pi)


def compute(rundir):
    out = {}
    dev = 0.0
    for s, tag in STATES:
        f, lf, cf, where = state(rundir, s)
        i = index_at(f, F0, where, centred=False)
        l0, c0 = float(lf[i]), float(cf[i])
        if not (l0 > 0 and c0 > 0):
            raise MeasError(f"{where}: L = {l0 * 1e9:g} nH, C = {c0 * 1e15:g} fF at 1 GHz; "
                            "not an LC section")
        band = band_indices(f, *BAND, where, centred=False)
        dev = max(dev, float(np.max(np.abs(lf[band] / l0 - 1.0))),
                  float(np.max(np.abs(cf[band] / c0 - 1.0))))
        out[tag] = (l0, c0)
    (ll, cl), (lx, cx), (ls, cs) = out["long"], out["longest"], out["short"]
    if not cx - cl >= VERNIER_MIN_F:
        raise MeasError(f"{rundir}: the longest state (fine 15) reads {cx * 1e15:.1f} fF a side, "
                        f"the long state (fine 0) {cl * 1e15:.1f} fF: the vernier's word did not "
                        "reach the section")
    return [("l_long_nh", ll * 1e9), ("c_long_ff", cl * 1e15),
            ("corner_ghz", corner_hz(ll, cl) / 1e9),
            ("l_longest_nh", lx * 1e9), ("c_longest_ff", cx * 1e15),
            ("corner_longest_ghz", corner_hz(lx, cx) / 1e9),
            ("c_vernier_ff", (cx - cl) * 1e15),
            ("l_short_nh", ls * 1e9), ("c_short_ff", cs * 1e15),
            ("corner_short_ghz", corner_hz(ls, cs) / 1e9),
            ("lc_dev_pct", dev * 100.0)]


def main(rundir=None):
    return main_wrapper(compute, rundir, prog="meas.sectionlc")


if __name__ == "__main__":
    sys.exit(main())
