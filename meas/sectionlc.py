"""Post script of the sectionlc bench: one section's series L and shunt C a side,
read from its two-port as a pi, and the corner 2/sqrt(LC) (row section_corner).

    SIGNOFF_DIR=run/folder python3 -m meas.sectionlc

Reads sectionlc_c{C}_d{D}.txt (frequency, e1d, v1d, e2d, v2d; complex) for
C = 0 (short state) and 1 (long state), D = 1 and 2 (the end driven), as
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
l_short_nh, c_short_ff, corner_short_ghz; and lc_dev_pct, the largest
|L(f) / L(1 GHz) - 1| or |C(f) / C(1 GHz) - 1| of either state over
0.5..2.5 GHz (how far the section is from a lumped pi in the band).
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


def state(rundir, c):
    """(f, L(f), C(f)) of state c."""
    tabs = []
    for d in (1, 2):
        p = rundir / f"sectionlc_c{c}_d{d}.txt"
        tabs.append(read_ac(p, VECTORS))
    (f1, v1), (f2, v2) = tabs
    where = rundir / f"sectionlc_c{c}_d*.txt"
    lf, cf = pi_lc(f1, admittance(f1, v1, f2, v2, where), where)
    return f1, lf, cf, where


def corner_hz(l, c):
    return 2.0 / math.sqrt(l * c) / (2.0 * math.pi)


def compute(rundir):
    out = {}
    dev = 0.0
    for c, tag in ((1, "long"), (0, "short")):
        f, lf, cf, where = state(rundir, c)
        i = index_at(f, F0, where, centred=False)
        l0, c0 = float(lf[i]), float(cf[i])
        if not (l0 > 0 and c0 > 0):
            raise MeasError(f"{where}: L = {l0 * 1e9:g} nH, C = {c0 * 1e15:g} fF at 1 GHz; "
                            "not an LC section")
        band = band_indices(f, *BAND, where, centred=False)
        dev = max(dev, float(np.max(np.abs(lf[band] / l0 - 1.0))),
                  float(np.max(np.abs(cf[band] / c0 - 1.0))))
        out[tag] = (l0, c0)
    (ll, cl), (ls, cs) = out["long"], out["short"]
    return [("l_long_nh", ll * 1e9), ("c_long_ff", cl * 1e15),
            ("corner_ghz", corner_hz(ll, cl) / 1e9),
            ("l_short_nh", ls * 1e9), ("c_short_ff", cs * 1e15),
            ("corner_short_ghz", corner_hz(ls, cs) / 1e9),
            ("lc_dev_pct", dev * 100.0)]


def main(rundir=None):
    return main_wrapper(compute, rundir, prog="meas.sectionlc")


if __name__ == "__main__":
    sys.exit(main())
