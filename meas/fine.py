"""Post script of the fine bench: the vernier's 1 GHz group delay at coarse 0,
fine 0..15 (the short bench on which the planted vernier fault is aimed).

    SIGNOFF_DIR=run/folder python3 -m meas.fine

Reads fine_f{F}.txt (frequency, vsd, voutd; complex) for F = 0..15, as written by
benches/rows/fine.sp; the group delay of Sdd21 at 1 GHz is the centred
difference over the sweep's three points (meas.common.group_delay). Prints
step_min_ps and step_max_ps (smallest and largest step between neighbouring
fine codes) and span_ps (fine 15 less fine 0).
"""

import sys

import numpy as np

from .common import group_delay, index_at, main_wrapper, read_ac, sdd21

FINE = range(16)
F0 = 1e9


def compute(rundir):
    tau = []
    for fi in FINE:
        p = rundir / f"fine_f{fi}.txt"
        f, v = read_ac(p, ["vsd", "voutd"])
        gd = group_delay(f, sdd21(v["vsd"], v["voutd"], p), p)
        tau.append(gd[index_at(f, F0, p)] * 1e12)
    steps = np.diff(tau)
    return [("step_min_ps", steps.min()), ("step_max_ps", steps.max()),
            ("span_ps", tau[-1] - tau[0])]


def main(rundir=None):
    return main_wrapper(compute, rundir, prog="meas.fine")


if __name__ == "__main__":
    sys.exit(main())
