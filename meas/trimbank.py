"""Post script of the trimbank bench: the trim bank's 1 GHz group delay at
every trim code, and its steps (row trim_monotonic).

    SIGNOFF_DIR=run/folder python3 -m meas.trimbank

Reads trim_c{K}.txt (frequency, vsd, vd; complex) for K = 0..63, as written by
benches/rows/trimbank.sp: the bank between 50 ohm a side, vsd the source EMF,
vd the node's differential voltage. The group delay of vd / vsd at 1 GHz is
the centred difference over the sweep's three points (meas.common.group_delay).
Prints step_min_ps and step_max_ps (smallest and largest delay step between
neighbouring codes), lsb_ps (the mean step), range_ps (code 63 less code 0),
step_dev_lsb (largest |step / lsb - 1|) and gd0_ps (code 0).
"""

import sys

import numpy as np

from .common import MeasError, group_delay, index_at, main_wrapper, read_ac

CODES = range(64)
F0 = 1e9


def delays(rundir):
    """[1 GHz group delay of code K in s] for K in CODES."""
    out = []
    for k in CODES:
        p = rundir / f"trim_c{k}.txt"
        f, v = read_ac(p, ["vsd", "vd"])
        h = v["vd"] / v["vsd"]
        tau = group_delay(f, h, p)
        out.append(float(tau[index_at(f, F0, p)]))
    return np.array(out)


def figures(gd):
    steps = np.diff(gd)
    lsb = (gd[-1] - gd[0]) / (len(gd) - 1)
    if not lsb > 0:
        raise MeasError(f"trim range {(gd[-1] - gd[0]) * 1e12:g} ps is not positive")
    return [("step_min_ps", steps.min() * 1e12), ("step_max_ps", steps.max() * 1e12),
            ("lsb_ps", lsb * 1e12), ("range_ps", (gd[-1] - gd[0]) * 1e12),
            ("step_dev_lsb", np.max(np.abs(steps / lsb - 1.0))), ("gd0_ps", gd[0] * 1e12)]


def compute(rundir):
    return figures(delays(rundir))


def main(rundir=None):
    return main_wrapper(compute, rundir, prog="meas.trimbank")


if __name__ == "__main__":
    sys.exit(main())
