"""Post script of the ac bench: group delay, flatness, match and gain over
all 80 codes (coarse 0..4 x fine 0..15) and Sdd22 at the four gain steps.

    SIGNOFF_DIR=run/folder python3 -m meas.ac

Reads ac_c{C}_f{F}_g{G}.txt (frequency, vsd, vind, voutd) and s22_g{G}.txt
(frequency, vs2d, voutd); prints the figures and writes ac_summary.csv.
"""

import csv
import re
import sys

import numpy as np

from .common import (MeasError, band_indices, db, flatness_pct, format_figures, group_delay,
                     index_at, main_wrapper, read_ac, reflection, sdd21, worst)

COARSE = range(5)
FINE = range(16)
GAIN_STEPS = range(4)
F0 = 1e9
BAND = (0.5e9, 2.5e9)
BAND_3GHZ = (0.5e9, 3.0e9)
AC_NAME = re.compile(r"^ac_c(\d+)_f(\d+)_g(\d+)\.txt$")


def find_ac_files(rundir, fine=FINE):
    """{(C, F): (G, path)} for every coarse code and the given fine codes.
    Exactly one file per (C, F); one gain step per coarse code; no code out
    of range."""
    found = {}
    for p in sorted(rundir.iterdir()):
        m = AC_NAME.match(p.name)
        if not m:
            continue
        c, f, g = (int(x) for x in m.groups())
        if c not in COARSE or f not in FINE or g not in GAIN_STEPS:
            raise MeasError(f"{p}: code out of range (coarse 0..4, fine 0..15, gain 0..3)")
        if (c, f) in found:
            raise MeasError(f"{p}: second file for coarse {c} fine {f} "
                            f"(also {found[(c, f)][1].name})")
        found[(c, f)] = (g, p)
    out = {}
    for c in COARSE:
        for f in fine:
            if (c, f) not in found:
                raise MeasError(f"{rundir}: missing ac_c{c}_f{f}_g*.txt")
            out[(c, f)] = found[(c, f)]
        steps = {found[(c, f)][0] for f in fine}
        if len(steps) != 1:
            raise MeasError(f"{rundir}: coarse {c} has files at gain steps {sorted(steps)}; "
                            "one gain step per coarse code expected")
    return out


def code_response(path):
    """(f, tau, Sdd21, Sdd11) of one code's file."""
    f, v = read_ac(path, ["vsd", "vind", "voutd"])
    s21 = sdd21(v["vsd"], v["voutd"], path)
    s11 = reflection(v["vsd"], v["vind"], path)
    return f, group_delay(f, s21, path), s21, s11


def compute(rundir):
    files = find_ac_files(rundir)
    rows = {}
    tau1 = {}
    for (c, fi), (g, path) in files.items():
        f, tau, s21, s11 = code_response(path)
        i0 = index_at(f, F0, path)
        band = band_indices(f, *BAND, path, centred=False)
        rows[(c, fi)] = {
            "gain_step": g,
            "tau_ps": tau[i0] * 1e12,
            "gain_db": float(db(s21[i0])),
            "flat_pct": flatness_pct(f, tau, *BAND, f0=F0, path=path),
            "flat3_pct": flatness_pct(f, tau, *BAND_3GHZ, f0=F0, path=path),
            "s11_db": float(np.max(db(s11[band]))),
        }
        tau1[(c, fi)] = rows[(c, fi)]["tau_ps"]

    s22 = {}
    for g in GAIN_STEPS:
        path = rundir / f"s22_g{g}.txt"
        f, v = read_ac(path, ["vs2d", "voutd"])
        band = band_indices(f, *BAND, path, centred=False)
        s22[g] = float(np.max(db(reflection(v["vs2d"], v["voutd"], path)[band])))

    fine_span = {c: tau1[(c, 15)] - tau1[(c, 0)] for c in COARSE}
    steps = {(c, fi): tau1[(c, fi + 1)] - tau1[(c, fi)] for c in COARSE for fi in range(15)}
    gain = {k: r["gain_db"] for k, r in rows.items()}

    figures = [
        ("coarse_span_ps", tau1[(4, 0)] - tau1[(0, 0)]),
        ("gd_flat_pct", worst({k: r["flat_pct"] for k, r in rows.items()}, True)[1]),
        ("gd_flat_3ghz_pct", worst({k: r["flat3_pct"] for k, r in rows.items()}, True)[1]),
        ("fine_span_min_ps", worst(fine_span, False)[1]),
        ("fine_step_max_ps", worst(steps, True)[1]),
        ("fine_step_min_ps", worst(steps, False)[1]),
        ("s11_max_db", worst({k: r["s11_db"] for k, r in rows.items()}, True)[1]),
        ("gain_spread_db", worst(gain, True)[1] - worst(gain, False)[1]),
        ("s22_max_db", worst(s22, True)[1]),
        ("gain_db", gain[(0, 0)]),
        ("tau_min_ps", tau1[(0, 0)]),
    ]
    format_figures(figures)          # every figure finite before the summary is written
    write_summary(rundir / "ac_summary.csv", rows)
    return figures


def write_summary(path, rows):
    with open(path, "w", newline="", encoding="ascii") as fh:
        w = csv.writer(fh)
        w.writerow(["coarse", "fine", "gain_step", "tau_1ghz_ps", "sdd21_1ghz_db",
                    "gd_flat_pct", "sdd11_max_db"])
        for (c, fi) in sorted(rows):
            r = rows[(c, fi)]
            w.writerow([c, fi, r["gain_step"], _fmt(r["tau_ps"], 4), _fmt(r["gain_db"], 4),
                        _fmt(r["flat_pct"], 4), _fmt(r["s11_db"], 3)])


def _fmt(x, digits):
    return f"{round(x, digits) + 0.0:.{digits}f}"      # + 0.0: no "-0.0000"


def main(rundir=None):
    return main_wrapper(compute, rundir, prog="meas.ac")


if __name__ == "__main__":
    sys.exit(main())
