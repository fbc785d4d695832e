"""Post script of the mc bench: group-delay difference at 1 GHz between two
channels of one mismatch sample (coarse 4, fine 15).

    SIGNOFF_DIR=run/folder python3 -m meas.mc

Reads mc.txt (frequency, vs1d, vout1d, vs2d, vout2d; complex), a grid with a
point at 1 GHz and a neighbour on each side. Prints gd_diff_ps = tau1 - tau2
(signed), gd1_ps and gd2_ps.
"""

import sys

from .common import group_delay, index_at, main_wrapper, read_ac, sdd21

F0 = 1e9


def compute(rundir):
    path = rundir / "mc.txt"
    f, v = read_ac(path, ["vs1d", "vout1d", "vs2d", "vout2d"])
    i0 = index_at(f, F0, path)
    tau1 = group_delay(f, sdd21(v["vs1d"], v["vout1d"], path), path)[i0]
    tau2 = group_delay(f, sdd21(v["vs2d"], v["vout2d"], path), path)[i0]
    return [
        ("gd_diff_ps", (tau1 - tau2) * 1e12),
        ("gd1_ps", tau1 * 1e12),
        ("gd2_ps", tau2 * 1e12),
    ]


def main(rundir=None):
    return main_wrapper(compute, rundir, prog="meas.mc")


if __name__ == "__main__":
    sys.exit(main())
